# Mixer switch on the kit's RF model

The mixer switch is six sg13_lv_nmos instances of 8 um (4 fingers of 2 um) with
`rfmode=1`, as six kit rfnmos cells would be drawn. Every figure here comes
from the schematic. Runs marked `signoff sim` used
`signoff sim signoff/bagnar.toml BENCH --corner CORNER --out build/NAME -j 2 --samples 0`.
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

In the downconverter the gate reads 14.1 - j35.9 ohm at 54.2 GHz (16.8 - j36.9
ohm before the RF feed was retuned), because the LO that couples through the
gate-drain capacitance is lost in the drain's RF and IF networks. The LO match
of the first cut (260 pH series, 330 pH shunt, 200 fF series) already gives
S11 below -11.9 dB from 51.2 to 56.2 GHz and 0.40 V of small-signal gate swing
for 0 dBm at 54.2 GHz. A grid of 140 other values and a shunt-C, series-L
network in `.ac`, and eight values in the transient, moved the gate swing by
less than 0.03 V and `down_cg` by less than 0.1 dB, so it was kept. About
0.13 V of LO (0.16 mW, a sixth of the LO power) reaches the 50 ohm RF port of
the bench at 54.2 GHz.

## 2. Transient convergence

Each attempt below is the `down_cg` deck at tt with the split switch on
`rfmode=1`, 0.3 ns long unless noted.

| # | Change | Result |
|---|---|---|
| 1 | none (`signoff sim`, 8 ns) | "Timestep too small" at 5 fs, naming `xbias.xqoff` |
| 2 | LO and RF sources set to zero (8 ns) | same failure, so the signals play no part |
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

Attempts 9 to 12 locate the fault in the RF model's non-quasi-static channel
states (`swnqs=5`) of a conducting instance. With them the first step is cut
to 6e-25 s, where the bias block's self-heated start-up device no longer
converges, and a looser truncation-error tolerance lets the step through. The
switch's own operating point (gate 0.613 V, drain 0 V) is normal, and no
change of the split or the switch's bias is needed. The scratch model
copy of attempt 12 served only to locate the fault and is not used.

`trtol=20` is set for every bench in the `[spice]` section of
`signoff/bagnar.toml`, because ngspice applies an option globally even from
inside an unused subcircuit. The largest step stays at 0.5 ps, so the result
does not move. With the first cut's switch on the default model, `down_cg`
read -2.67388 dB with `trtol=20` against -2.6739 dB without it.

## 3. Gain recovery

Each step below was a transient of the `down_cg` deck at RF -20 dBm, run by
`ngspice -b` on a copy with the cells changed and measured by
`python3 -m meas.cg` as the bench does. The steps are cumulative.

| Step | tt (dB) | ss_hot (dB) |
|---|---|---|
| first cut on the RF model, six-way split | -3.83 | -4.34 |
| replica 0.5 um in place of 1 um (gate bias 0.61 to 0.70 V) | -3.50 | -4.09 |
| IF low-pass 7 nH and 80 fF in place of 5.5 nH and 111 fF | -2.60 | |
| RF feed 50 pH series, 300 pH shunt, 120 fF coupling | -2.28 | -2.74 |

Other levers did not pay. A replica of 0.35 um or 0.7 um, a switch of 40, 56 or
64 um, six cells of 10 um and eight cells of 6 um all read lower at tt or at
ss_hot. An IF low-pass of 7.5 nH and 70 fF gave -2.24 dB at tt and -2.53 dB at
ss_hot, but its IF response fell 2.5 dB from 6.4 to 4.7 GHz at tt, so the
flatter 7 nH and 80 fF was kept.

## 4. Results

`down_cg` at the five corners was printed by `signoff sim` (schematic, RF
-20 dBm, LO 54.2 GHz at 0 dBm).

| Corner | down_cg cg_db (dB) | gate_peak_v (V) |
|---|---|---|
| tt | -2.280 | 1.107 |
| ss_cold | -1.875 | 1.158 |
| ss_hot | -2.740 | 1.171 |
| ff_cold | -2.363 | 1.043 |
| ff_hot | -3.379 | 1.056 |

The runs below are transients of copies of the `down_cg` deck at tt (schematic),
measured by `python3 -m meas.cg`. The IF sweep keeps LO at 54.2 GHz, moves the
RF, and takes a 10 ns window from 3 to 13 ns so that every tone has a whole
number of cycles.

| Case | Conversion gain (dB) | Gate peak (V) |
|---|---|---|
| LO 51.2 GHz, RF 57 GHz | -2.08 | 1.132 |
| LO 56.2 GHz, RF 62 GHz | -2.49 | 1.085 |
| LO 51.2 GHz, RF 57 GHz, ss_hot | -2.51 | 1.197 |
| LO 51.2 GHz, RF 57 GHz, ss_cold | -1.69 | 1.185 |
| IF 4.7 GHz | -4.27 | |
| IF 5.2 GHz | -3.36 | |
| IF 5.8 GHz | -2.28 | |
| IF 6.4 GHz | -2.30 | |
| IF 6.9 GHz | -4.01 | |
| RF -30 dBm | -2.26 | 1.095 |
| RF -10 dBm | -2.44 | 1.145 |
| RF -6 dBm | -2.73 | 1.177 |
| RF -3 dBm | -3.27 | 1.214 |

The five IF points stay within 2.0 dB from 4.7 to 6.9 GHz at tt. The
downconverter's input P1dB is about -3 dBm, against -1.7 dBm with the first
cut's switch on the default model, because the gate swing is smaller. The gate
peak stays below the thin-oxide rating of 1.32 V (1.2 V plus 10 %) in every
case. The kit's own safe-operating check in the model card is set at 1.6 V.

The buffer's input resistance was taken from an `.ac` run from 1 to 120 GHz of
the buffer alone at its operating point, with the IF coil opened and the input
held at DC by 1 Mohm. It stays positive at every corner. With xcif it falls to
its least value at 120 GHz (1.12 ohm at ss_hot, 1.42 ohm at tt), as a shunt
capacitor makes it. Behind xcif, the base branch has at least +48.2 ohm
(ff_hot, 16 GHz) as before.

The receiver figures below were printed by `signoff sim` (schematic, first-cut
LNA of this branch, `--samples 0`).

| Bench | Corner | Figure |
|---|---|---|
| rx_cg | tt | 14.88 dB |
| rx_cg | ss_hot | 9.64 dB |
| rx_p1db | tt | -23.69 dBm (gain 15.09 dB at -40 dBm, 12.57 dB at -20 dBm) |

The first cut read 14.78 dB, 9.22 dB and -22.89 dBm on the default model. The
receiver's input P1dB falls 0.8 dB with the LNA unchanged, because the
downconverter now compresses about 1.3 dB earlier. At the receiver's P1dB the
LNA delivers about -6 dBm, where the downconverter alone is 0.45 dB down. `lna_dc` (vce_min_v 1.2128 V) and
`bias_start` (ilna_min_ma 3.0987 mA) at tt read as before with `trtol=20`.
