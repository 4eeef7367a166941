# Mixer switch on the kit's RF model

The mixer switch is six sg13_lv_nmos instances of 8 um (4 fingers of 2 um) with
`rfmode=1`, as six kit rfnmos cells would be drawn. Every figure here comes
from the schematic. Runs marked `signoff sim` used
`signoff sim signoff/bagnar.toml down_cg --corner tt --out build/NAME -j 2 --samples 0`.
The others ran `ngspice -b` on copies of the deck that such a run wrote
(`build/NAME/spec/down_cg/tt/run.sp`), changed as the table says, with the
kit's `.spiceinit` beside them.

## 1. Gate impedance of the split

The gate impedance was taken from an `.ac` run of the switch alone, gate at
0.55 V and drain at 0 V, with the kit's junction areas for each split. The
RF model adds a fixed part of about 40 ohm to every instance, so the
resistance falls with the number of instances.

| Split | Gate impedance at 53.2 GHz (ohm) |
|---|---|
| one 48 um instance, 24 fingers | 43.4 - j41.3 |
| six of 8 um, 4 fingers (chosen) | 9.9 - j40.7 |
| eight of 6 um, 3 fingers | 8.2 - j40.5 |
| twelve of 4 um, 2 fingers | 7.7 - j31.8 |
| six of 8 um, 4 fingers, default model | 2.1 - j43.0 |

In the receiver the gate reads 16.8 - j36.9 ohm at 54.2 GHz, because the LO
that couples through the gate-drain capacitance is lost in the drain's RF and
IF networks.

## 2. Transient convergence

Each attempt below is the `down_cg` deck at tt with the split switch on
`rfmode=1`, 0.3 ns long unless noted.

| # | Change | Result |
|---|---|---|
| 1 | none (`signoff sim`) | "Timestep too small" at 5 fs, naming `xbias.xqoff` |
| 2 | LO and RF sources set to zero | same failure, so the signals play no part |
| 3 | `method=gear` | same failure |
| 4 | `chgtol=1e-12`, then `chgtol=1e-9` | same failure |
| 5 | `itl4=100` | same failure |
| 6 | `abstol=1e-9` | same failure |
| 7 | `newtrunc` | same failure |
| 8 | `xmu=0.4` | same failure |
| 9 | mixer and buffer fed from a current source in place of the bias block | converges |
| 10 | bias block alone with one lone `rfmode=1` instance at VGS 0.6 V from a source | fails as in 1 |
| 11 | as 10 with VGS 0 V | converges |
| 12 | as 10 with a scratch copy of the kit's RF model card that has `swnqs=0` | converges |
| 13 | `trtol=8` | same failure |
| 14 | `trtol=10` | converges with a 0.5 ps print step, fails with 1 ps |
| 15 | `trtol=20`, print step 0.1, 0.25, 0.5 and 1 ps | converges in every case |
| 16 | `trtol=20`, whole 8 ns run | converges, `down_cg` -3.83 dB |

Attempts 9 to 12 locate the fault. The RF model's non-quasi-static channel
states (`swnqs=5`) of a conducting instance drive the first step's truncation
error estimate, the step falls to about 1e-24 s, and the bias block's
self-heated start-up device then fails to converge at that step. The switch's
own operating point (gate 0.613 V, drain 0 V) is normal. The scratch model
copy of attempt 12 served only to locate the fault and is not used.

`trtol=20` is set for every bench in the `[spice]` section of
`signoff/bagnar.toml`, because ngspice applies an option globally even from
inside an unused subcircuit. The largest step stays at 0.5 ps, so the result
does not move. With the first cut's switch on the default model, `down_cg`
read -2.67388 dB with `trtol=20` against -2.6739 dB without it.
