# CI time

`bash .ci/run` ran once from a clean clone of main (commit 6b7b769) with `../shared` beside it, an empty HOME and CI=true, on this project's 8-core machine. It took 9 min 58 s of wall time (65 min of CPU), and ended with `SIGNOFF OPEN` for `signoff/bagnar.toml` (only the model's row is open) and `SIGNOFF PASS` for `signoff/lna.toml`, exit 0. A second clean-clone run at commit 9e9b3a8, after the records were written, took 10 min 38 s and gave the same verdicts and figures. The table below was made by `python3 tools/ci_times.py build/signoff/bagnar/report.json build/signoff/lna/report.json` in that clone; each time is the check's own wall time as `report.json` gives it.

| Configuration | Check | Status | Time (s) |
|---|---|---|---|
| bagnar | lock | pass | 0 |
| bagnar | logic | n/a | 0 |
| bagnar | liberty | n/a | 0 |
| bagnar | arcs | n/a | 0 |
| bagnar | reference | n/a | 0 |
| bagnar | spec | open | 509 |
| bagnar | rebuilt | n/a | 0 |
| bagnar | goals | n/a | 0 |
| bagnar | faults | pass | 64 |
| lna | lock | pass | 0 |
| lna | drc | pass | 6 |
| lna | lvs | pass | 2 |
| lna | pex | pass | 2 |
| lna | lef | n/a | 0 |
| lna | spec | pass | 4 |
| lna | rebuilt | n/a | 0 |
| lna | goals | n/a | 0 |
| lna | faults | pass | 2 |
| sum of checks | | | 588 |

The 30-minute aim holds, so no bench was shortened. The spec check of the
receiver is the largest share. Summed over their run folders in that clone
(from each folder's first to last file time), its benches took:

| Bench | Runs | Wall time, summed (s) |
|---|---|---|
| bias_start | 35 | 2400 |
| lna_kick | 5 | 471 |
| rx_p1db | 1 | 226 |
| lna_dc | 35 | 170 |
| rx_cg | 5 | 170 |
| rx_band | 1 | 94 |
| bias_loop | 5 | 40 |
| lna_noise | 5 | 8 |
| lna_sp | 5 | 5 |
| rx_dc | 1 | 5 |
