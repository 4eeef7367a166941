# CI time

`bash .ci/run` ran once from a clean clone of main (commit 0bee0e1) with
`../shared` beside it, an empty HOME and CI=true, on this project's 8-core
machine, with nothing else running. It took 25 min 18 s of wall time (1518 s),
and ended with `SIGNOFF PASS` for both `signoff/bagnar.toml` and
`signoff/lna.toml`, exit 0, after 251 unit tests passed. A second clean-clone
run on commit 1a8d857, which since changed the documents, emptied the
pending list, renamed a constant in the model bench and moved the plot
script onto the measurement commands' error handling, took 26 min 31 s (1591 s; spec 1352 s, faults
179 s), gave the same verdicts, and wrote the same figures to every printed
digit. The table below was
made by `python3 tools/ci_times.py build/signoff/bagnar/report.json
build/signoff/lna/report.json` in that clone. Each time is the check's own
wall time as `report.json` gives it.

| Configuration | Check | Status | Time (s) |
|---|---|---|---|
| bagnar | lock | pass | 0 |
| bagnar | logic | n/a | 0 |
| bagnar | liberty | n/a | 0 |
| bagnar | arcs | n/a | 0 |
| bagnar | reference | n/a | 0 |
| bagnar | spec | pass | 1288 |
| bagnar | rebuilt | n/a | 0 |
| bagnar | goals | n/a | 0 |
| bagnar | faults | pass | 181 |
| lna | lock | pass | 0 |
| lna | drc | pass | 8 |
| lna | lvs | pass | 2 |
| lna | pex | pass | 2 |
| lna | lef | n/a | 0 |
| lna | spec | pass | 5 |
| lna | rebuilt | n/a | 0 |
| lna | goals | n/a | 0 |
| lna | faults | pass | 3 |
| sum of checks | | | 1488 |

The 30-minute aim holds, with under 5 minutes to spare. The model benches
brought the receiver's spec check from 509 s in the previous CI run to
1288 s, and the model-moving fault took the faults check from 64 to 181 s.
Summed over their run folders in that clone (from each folder's first to last
file time), the receiver's benches took the wall times below. The two model
benches run two simulations at once, so their CPU time is about twice their
wall time.

| Bench | Runs | Wall time, summed (s) | Longest run (s) |
|---|---|---|---|
| bias_start | 35 | 4050 | 140 |
| model | 5 | 1744 | 377 |
| lna_kick | 5 | 955 | 238 |
| rx_p1db | 1 | 407 | 407 |
| model_p1db | 1 | 358 | 358 |
| lna_dc | 35 | 261 | 9 |
| rx_cg | 5 | 242 | 59 |
| rx_band | 1 | 157 | 157 |
| bias_loop | 5 | 66 | 17 |
| lna_noise | 5 | 12 | 3 |
| lna_sp | 5 | 8 | 2 |
| rx_dc | 1 | 6 | 6 |

If the run passes 30 minutes, the plan's first steps are a larger step cap on
the 100 us start-up ramp (bias_start is the largest share) and staggered
kicks in one `lna_kick` run.
