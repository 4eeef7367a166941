# lna2_core output shunt pad against rule M3.e

The via stack on the top end of lna2_core's output shunt (Metal1 to Metal5,
7.36 um wide) now ends 0.6 um below the 0.5 um Metal3 feed that crosses above
it at y = 9.0 um, where it stood 0.21 um from it before; rule M3.e asks
0.24 um beside a line wider than 0.39 um over a run of more than 1 um. The
pad is 4.61 um tall instead of 5.0 um, with 9 rows of 15 cuts a level, and
`make layout` prints the path "out, cout to rout" at 0.403 ohm (typical) and
0.754 ohm (high figures), against 0.367 and 0.684 ohm before. A KLayout XOR
of the GDS before and after shows the other shapes that moved with it, all in
lna2_core: the Metal5 strap beside the pad, which shares its height, the pad's
via arrays, centred again in the shorter pad, and the edge of the Metal1 and
Metal2 ground plane above the pad, which keeps its 2 um from the pad and so
rises 0.39 um with it. lna1_core and bias are unchanged.

## 1. DRC and LVS

`signoff run signoff/lna.toml` (signoff 1.6c) on the changed layout ended in
`SIGNOFF PASS`: zero errors in the kit's KLayout deck (antenna and density
rules not run), LVS match on all three cells, and the planted bias layout
slip caught. The kit's deck reports no M3.e error before the change either,
because it checks M1.e, M1.f, Mn.e and Mn.f as a separation between a layer
and its own wide part, which found no pair here. So, in this session, a
KLayout script that is not kept listed every space under those rules' limits
with a run over their lengths on Metal1 to Metal5 of `lna1_core`, `lna2_core`
and `bias`, with one of its edges on a line over the rule's width. Before the
change it listed the one pair above, at (87.68, 8.645) um; after it, none. CI
does not repeat that search.

## 2. Figures at typical

`signoff sim signoff/bagnar.toml lna_sp lna_noise --corner tt --samples 0`
and `signoff sim signoff/bagnar.toml rx_cg --corner tt --samples 0`, on the
layout before the change (a work tree of commit 2725e75) and after it, LNA
cores and bias extracted (capacitance only), mixer and IF buffer schematic.

| Figure | Before | After |
|---|---|---|
| LNA S21 ripple, 57 to 62 GHz (dB) | 1.4952 | 1.4923 |
| LNA S11 largest, 57 to 62 GHz (dB) | -9.6840 | -9.6838 |
| LNA S21 at 60 GHz (dB) | 13.304 | 13.298 |
| LNA mu least, 1 to 120 GHz | 1.1664 | 1.1664 |
| LNA NF at 60 GHz (dB) | 3.7939 | 3.7938 |
| Conversion gain at 60 GHz, RF -30 dBm (dB) | 10.725 | 10.730 |

Every figure moves by 0.006 dB or less. The other corners and the mismatch
samples were not run for this change apart from the CI run below.

## 3. CI run

`bash .ci/run` ran once from a clean clone of commit 36fe44a, with
`../shared` beside it, an empty HOME and CI=true, on this project's 8-core
machine with nothing else running, timed by bash's `time`: 18 min 40 s of
wall time, 101 min 47 s of user time and 53 s of system time, so
103 CPU-minutes. It exited 0. The unit tests passed (327). `signoff run
signoff/bagnar.toml` met all 18 rows at every corner and mismatch sample,
caught the start-up fault, and ended in `SIGNOFF OPEN`, with only the IF
shunt slip fault open, as `signoff/pending` lists it (refused reads at
ss_cold and ss_hot). `signoff run signoff/lna.toml` ended in `SIGNOFF PASS`.

Against the CI run of commit 9223747 (`runs/signoff_extracted_values.csv`),
which had the same design but for this pad, each of the 156 figures of
`build/signoff/bagnar/spec/values.csv` moved by at most 0.011 in its own
unit (dB, dBm, deg, V or mA). The
largest moves were the conversion gain at ff_hot (10.8623 to 10.8728 dB) and
ff_cold (14.5314 to 14.5418 dB), `model_p1db` at tt (0.3139 to 0.3054 dB),
the least gain across the band at tt (9.6450 to 9.6519 dB) and the gain at tt
(10.7245 to 10.7302 dB). The rows at their worst:

| Row | Worst | At |
|---|---|---|
| conv_gain | 5.98397 dB | ss_hot |
| conv_gain_band | 9.65191 dB | tt |
| ip1db | -22.8202 dBm | tt |
| pdc | 20.90049 mW | tt |
| lna_s21_flat | 2.08968 dB | ss_cold |
| lna_s11 | -9.68383 dB | tt |
| lna_nf | 5.45233 dB | ss_hot |
| lna_mu | 1.16546 | ss_cold |
| lna_vce_min | 1.16286 V | ss_hot |
| lna_vce_max | 1.27192 V | ff_hot |
| lna_vce_min_mismatch | 1.18442 V | tt sample 19 |
| lna_vce_max_mismatch | 1.24554 V | tt sample 29 |
| bias_startup | 2.67354 mA | ss_cold |
| bias_startup_mismatch | 2.51698 mA | tt sample 29 |
| bias_loop_pm | 68.9249 deg | ff_hot |
| model_cg | 0.378089 dB | ff_cold |
| lna_kick_decay | 21.3417 dB | ss_hot |
| model_p1db | 0.305387 dB | tt |

The README's and the datasheet's tables still give the figures of the CI run
of commit 9223747.
