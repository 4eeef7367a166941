# Receiver noise figure estimate

The receiver noise figure is estimated by Friis from the LNA, mixer and IF
buffer, each measured on its own at 60 GHz RF, 54.2 GHz LO (0 dBm) and 5.8 GHz
IF. The mixer is single-ended and no filter rejects the image band (LO less
IF, 48.4 GHz) ahead of it, so the noise that the LNA delivers there is
converted to the same IF. The estimate is single sideband and counts that
noise. ngspice has no periodic noise analysis, so the figure is an estimate
and not a simulation of the receiver's noise.

Unless a section says otherwise, every figure here comes from
`make nf-estimate` (signoff 1.6c) on the design of commit afe2684 (the LNA
with stage 1's 1.42 kohm interstage rppd and the 52 ohm output shunt). It runs
`signoff sim budget/estimate.toml lna_sp lna_noise down_cg down_zif ifbuf_noise lna_image down_cg_image --corner tt,ss_hot --samples 0 -j 2`
and then `budget/cascade.py --measured` on its run folders. The LNA cores and
the bias are extracted (capacitance only), and the mixer and IF buffer are
schematic. `budget/estimate.toml` includes `signoff/bagnar.toml` and adds the
four benches that only the estimate reads (`down_zif`, `ifbuf_noise`,
`lna_image`, `down_cg_image`). It lies outside `signoff/`, so CI does not run
them.

## 1. Stages

The stages take their figures as listed below.

| Stage | Gain | Noise | Benches |
|---|---|---|---|
| LNA | \|S21\| at 60 GHz into 50 ohm | NF at 60 GHz, 50 ohm source at 290 K | `lna_sp`, `lna_noise` |
| Mixer | available conversion gain 1/L, RF port to the buffer input | F = 1 + (L - 1) T / 290 K | `down_cg`, `down_zif`, `ifbuf_noise` |
| IF buffer | transducer gain from the mixer's IF source impedance into 50 ohm | noise parameters at that source impedance | `ifbuf_noise` |
| LNA, image band | transducer gain at 48.4 GHz, 50 ohm to 50 ohm | NF at 48.4 GHz, 50 ohm source at 290 K | `lna_image` |
| downconverter, image band | conversion gain from RF at 48.4 GHz, -20 dBm | none of its own | `down_cg_image` |

The mixer ends at the buffer input (`buf_in` in `downconv`, after the 7 nH IF
coil), and the buffer includes its output L match. Friis needs the mixer's
available gain, because the buffer's noise factor is referred to the power
that the mixer's IF source impedance Z_if makes available. The
downconverter's gain from `down_cg` is the product of that available gain and
the buffer's transducer gain from Z_if, so only Z_if needs a new transient.

`down_zif` runs the downconverter with the LO at 0 dBm, the RF port
terminated in 50 ohm and a 20 uA test current at 5.8 GHz into `buf_in`. The
voltage there gives the impedance Z_par of the mixer and buffer in parallel.
`ifbuf_noise` gives the buffer's input impedance Z_in and its voltage gain H
from `buf_in` to the 50 ohm load in an `.ac` run, with the LNA and mixer on
the bias lines.

`lna_image` is the circuit of `lna_noise` with `.noise` at exactly two
points, 48.4 and 60 GHz. The ratio of output to input noise is
\|v(rf_out) / v(src)\|, so the LNA's transducer gain 4 \|v(rf_out) / v(src)\|²
follows from the same run without an `.ac` or `.sp` analysis.
`down_cg_image` is `down_cg` with the RF tone moved to 48.4 GHz, which also
repeats in the 5 ns window.

The estimate then uses the following relations.

| Quantity | Relation |
|---|---|
| mixer IF source impedance | Z_if = 1 / (1/Z_par - 1/Z_in) |
| buffer transducer gain | G_buf = 4 Re(Z_if) \|Z_in / (Z_if + Z_in)\|² \|H\|² / 50 ohm |
| mixer available loss | L = G_buf / G_down, with G_down from `down_cg` |
| mixer noise factor | F_mix = 1 + (L - 1) T / 290 K, T the corner's temperature from the run (300.15 K, 358.15 K) |
| buffer noise factor | F_buf = Fmin + Rn / Re(Y_if) \|Y_if - Yopt\|² |
| signal band | F_sig = F_lna + (F_mix - 1) / G_lna + (F_buf - 1) L / G_lna |
| image band | F_img,add = (G_img F_img - T / 290 K) (G_down,img / G_down) / G_lna |
| receiver, single sideband | F = F_sig + F_img,add |

The mixer is taken as a passive two-port at its own temperature. Its noise
factor therefore already holds the mixer's image port at T, so the image term
adds only the LNA's image noise above that. With the image band filtered the
receiver would reach F_sig. Z_if is found without RF drive and the loss at
-20 dBm RF. The buffer's noise parameters come from `.noise` at eight source
impedances (30 to 120 ohm with 146 to 364 ohm of reactance at 5.8 GHz), the
source held at 290 K and the load noiseless. They are fitted as the sizing
tables fit theirs, and must reproduce every source within 0.1 %. The LNA's
output is taken as 50 ohm in both bands, because the downconverter is
measured from a 50 ohm source.

## 2. Results

The bench figures at both corners are given below.

| Figure | tt | ss_hot |
|---|---|---|
| `lna_sp` s21_60_db | 13.65 dB | 8.65 dB |
| `lna_noise` nf_db | 3.68 dB | 5.38 dB |
| `down_cg` cg_db | -2.28 dB | -2.75 dB |
| `down_zif` Z_par | 627.7 + j132.2 ohm | 647.5 + j15.1 ohm |
| `ifbuf_noise` Z_in | 14.6 - j283.1 ohm | 12.3 - j259.6 ohm |
| `ifbuf_noise` voltage gain H | -8.53 dB | -8.86 dB |
| `ifbuf_noise` NFmin | 2.21 dB | 2.94 dB |
| `ifbuf_noise` Rn | 342.9 ohm | 471.5 ohm |
| `ifbuf_noise` Zopt | 70.5 + j291.6 ohm | 61.0 + j267.6 ohm |
| `lna_image` gain_image_db | 12.54 dB | 8.92 dB |
| `lna_image` nf_image_db | 4.26 dB | 5.86 dB |
| `down_cg_image` cg_db | -2.04 dB | -2.47 dB |

The stages and the receiver follow from them as below, beside the plan's
targets. The receiver's NF counts the image band, and the plan's budget does
not.

| Stage | Gain tt | NF tt | Gain ss_hot | NF ss_hot | Plan gain tt | Plan NF tt | Plan gain ss_hot | Plan NF ss_hot |
|---|---|---|---|---|---|---|---|---|
| LNA (extracted) | 13.65 dB | 3.68 dB | 8.65 dB | 5.38 dB | 15.0 dB | 4.1 dB | 7.0 dB | 5.7 dB |
| mixer (schematic) | -10.21 dB | 10.35 dB | -10.49 dB | 11.33 dB | -7.0 dB | 9.0 dB | -8.0 dB | 9.5 dB |
| IF buffer (schematic) | 7.93 dB | 2.64 dB | 7.74 dB | 3.24 dB | 1.0 dB | 8.0 dB | 0.5 dB | 8.5 dB |
| receiver, signal band alone | 11.37 dB | 4.97 dB | 5.91 dB | 8.36 dB | - | - | - | - |
| receiver, single sideband estimate | 11.37 dB | 7.22 dB | 5.91 dB | 10.43 dB | 9.0 dB | 5.6 dB | -0.5 dB | 11.1 dB |

Z_if is 81.0 + j231.8 ohm at tt and 80.5 + j229.5 ohm at ss_hot, mostly the
reactance of the IF coil. The buffer's input is mostly capacitive, so the
buffer delivers more power to its load than Z_if makes available, and its
gain is well above the plan's while the mixer's loss is above the plan's too.
Their product is the downconverter's gain that `down_cg` measures.

The receiver's noise factor splits as below.

| Term | tt | ss_hot |
|---|---|---|
| F_lna | 2.333 | 3.451 |
| (F_mix - 1) / G_lna | 0.425 | 1.717 |
| (F_buf - 1) L / G_lna | 0.379 | 1.693 |
| F_sig | 3.137 (4.97 dB) | 6.861 (8.36 dB) |
| G_img F_img | 47.84 | 30.04 |
| G_down,img / G_down | 0.24 dB | 0.28 dB |
| F_img,add | 2.136 | 4.190 |
| receiver F | 5.273 (7.22 dB) | 11.051 (10.43 dB) |

The image band adds 2.26 dB at tt and 2.07 dB at ss_hot. The LNA passes
48.4 GHz only 1.1 dB below 60 GHz at tt, and 0.27 dB above it at ss_hot,
where the band has moved down. The downconverter converts the image slightly
better than the signal at both corners. At tt the estimate is 1.6 dB above
the plan's 5.6 dB, which left out the image band. At ss_hot it is 0.7 dB
below the plan's 11.1 dB. No binding row of the specification bounds the
receiver's NF, whose figure is an estimate.

## 3. Checks

The 60 GHz points of `lna_image` repeat the LNA's figures from its own
benches in the same run, as below.

| Figure | `lna_image` tt | own bench tt | `lna_image` ss_hot | own bench ss_hot |
|---|---|---|---|---|
| gain at 60 GHz, against `lna_sp` s21_60_db | 13.6486 dB | 13.6486 dB | 8.6515 dB | 8.6515 dB |
| NF at 60 GHz, against `lna_noise` nf_db | 3.6815 dB | 3.6815 dB | 5.3809 dB | 5.3809 dB |

Three checks of the mixer and buffer were run once at tt at commit 6fe07d5 on
scratch copies of the benches, through `signoff sim` on a scratch
configuration under `build/` that includes `signoff/bagnar.toml`. Those
benches are unchanged since.

| Check | Direct | Estimate |
|---|---|---|
| mixer loss from the IF voltage at `buf_in` in a copy of `down_cg` that saves it, with Z_par and Z_if | 10.20 dB | 10.21 dB |
| buffer voltage gain from `buf_in` to the load in that transient, against the `.ac` run | -8.54 dB | -8.53 dB |
| buffer NF from `.noise` with the source set to Z_if (81.03 + j231.84 ohm) | 2.639 dB | 2.639 dB |

An earlier estimate on the LNA before its crossed-corner change (commit
d560a9a, 3.91 dB of LNA NF at tt) gave 7.43 dB at tt and 10.59 dB at ss_hot.
The mixer and buffer figures above are unchanged from that run.

## 4. Limits

The estimate is taken at 60 GHz RF and 5.8 GHz IF only. The LO's own noise is
left out, because the LO source is ideal behind 50 ohm. Bands that the LO's
harmonics convert to the IF, and the LNA's noise at the IF itself, are left
out too. The run prints `lna_nf_typ` as missed at ss_hot, because `--corner`
runs each row at the corners given, and that row holds at tt alone.

## 5. Output

`budget/cascade.py` printed the following.

```
Cascade budget from budget/blocks.toml

1. Corner tt

                                           block target             cascade to this block
  block    about                     gain_db  nf_db  ip1db_dbm     gain_db  nf_db  ip1db_dbm
  lna1     lna1 with input match         9.0    3.5      -12.0         9.0    3.5      -12.0
  lna2     lna2 with output match        6.0    5.5       -7.0        15.0    4.1      -17.5
  mixer    mixer at 0 dBm LO            -7.0    9.0        0.0         8.0    4.4      -19.4
  ifbuf    ifbuf into 50 ohm             1.0    8.0      -10.0         9.0    5.6      -21.8

  Receiver gain 9.0 dB, NF 5.6 dB (estimate), input P1dB -21.8 dBm.

  Estimate from measured blocks
  stage    netlist     gain_db  nf_db     plan gain_db  plan nf_db
  lna      extracted     13.65   3.68             15.0         4.1
  mixer    schematic    -10.21  10.35             -7.0         9.0
  ifbuf    schematic      7.93   2.64              1.0         8.0
  receiver               11.37   7.22              9.0         5.6

  Receiver NF estimate 7.22 dB at tt (single sideband, image noise counted), against the plan's 5.6 dB.
  Image band at 48.4 GHz adds 2.136 to the noise factor, 2.26 dB over 4.97 dB.
  Mixer IF source impedance 81.0 + j231.8 ohm at 5.8 GHz, available loss 10.21 dB.

2. Corner ss_hot

                                           block target             cascade to this block
  block    about                     gain_db  nf_db  ip1db_dbm     gain_db  nf_db  ip1db_dbm
  lna1     lna1 with input match         5.0    4.3          -         5.0    4.3          -
  lna2     lna2 with output match        2.0    6.3          -         7.0    5.7          -
  mixer    mixer at 0 dBm LO            -8.0    9.5          -        -1.0    7.2          -
  ifbuf    ifbuf into 50 ohm             0.5    8.5          -        -0.5   11.1          -

  Receiver gain -0.5 dB, NF 11.1 dB (estimate).
  No block gives ip1db_dbm at ss_hot, so no input P1dB is computed there.

  Estimate from measured blocks
  stage    netlist     gain_db  nf_db     plan gain_db  plan nf_db
  lna      extracted      8.65   5.38              7.0         5.7
  mixer    schematic    -10.49  11.33             -8.0         9.5
  ifbuf    schematic      7.74   3.24              0.5         8.5
  receiver                5.91  10.43             -0.5        11.1

  Receiver NF estimate 10.43 dB at ss_hot (single sideband, image noise counted), against the plan's 11.1 dB.
  Image band at 48.4 GHz adds 4.190 to the noise factor, 2.07 dB over 8.36 dB.
  Mixer IF source impedance 80.5 + j229.5 ohm at 5.8 GHz, available loss 10.49 dB.

The receiver NF is an estimate. It follows from block noise figures by Friis,
because ngspice has no periodic noise analysis of the mixer.

The measured figures come from the runs in build/nf/estimate.
The measured estimate is single sideband and counts the noise that the mixer
converts from the image band at 48.4 GHz, because no filter rejects it ahead of
the mixer. It takes the LNA's gain as |S21| into 50 ohm and the mixer's noise factor
as 1 + (L - 1) T / 290 K, with L its available conversion loss and T the corner's
temperature. The mixer and buffer are schematics, the LNA cores extracted.
```

## After the LNA redraw and the settled read

`make nf-estimate` was run again on commit ce7f696, whose design equals that
of the CI run in `runs/ci_times.md` (redrawn LNA cores, PMOS start-up, 1.1 pF
LNA references, `down_cg` read settled from 13 to 18 ns). The LNA cores and
the bias are extracted, and the mixer and IF buffer are schematic.

| Stage | Gain tt (dB) | NF tt (dB) | Gain ss_hot (dB) | NF ss_hot (dB) |
|---|---|---|---|---|
| LNA, extracted | 13.30 | 3.79 | 8.93 | 5.45 |
| Mixer, available loss to the buffer | -10.23 | 10.37 | -10.52 | 11.36 |
| IF buffer, from the mixer's IF source | 7.95 | 2.64 | 7.77 | 3.23 |
| Receiver, single sideband (estimate) | 11.02 | 7.16 | 6.18 | 10.07 |

The image band adds 2.01 dB at tt and 1.79 dB at ss_hot. The mixer's IF
source impedance is 80.7 + j232.2 ohm at tt and 80.1 + j229.9 ohm at ss_hot.
