# CI time

`bash .ci/run` ran once from a clean clone of main (commit 9223747) with
`../shared` beside it, an empty HOME and CI=true, on this project's 8-core
machine, timed by bash's `time`. It took 49 min 28 s of wall time, 233 min 11 s
of user time and 1 min 58 s of system time, so 235 CPU-minutes. It is not a
clean measurement of the wall time: for the first 40 minutes
`make model-records` (two ngspice runs at a time), and for about 25 minutes
`make nf-estimate` and a schematic run for `runs/extracted.md` (two each),
shared the machine, which held 10 to 16 ngspice runs on 8 cores. The CPU time
is the better figure, and it misses the aim of 180 CPU-minutes.

The run ended with `SIGNOFF FAIL` for `signoff/bagnar.toml`: every one of
the 18 rows passed, and the start-up fault was caught, but the IF shunt slip
fault was not counted as caught. With that slip the receiver's IF node is
still drifting at the end of the 18 ns run, so at ss_cold and ss_hot
`meas.cg` refused the read, and signoff took those two runs as giving no value
rather than as failing, though the other three corners read -35.2, -30.1 and
-33.8 dB against -3 dB. The fault now stands in `signoff/pending`, so the
configuration ends in `SIGNOFF OPEN`. `make signoff` stopped there, so
`signoff/lna.toml` did not run in this CI run. It was run afterwards in the
working tree on the same design (28 s, `SIGNOFF PASS`), and its lines in the
table below come from that run.

The table below was made by `python3 tools/ci_times.py` on the two
`report.json` files, with `--spec` on the CI clone's run folders. Each check's
time is its own wall time as `report.json` gives it, and each bench's time
is summed over its run folders (first to last file time).

| Configuration | Check | Status | Time (s) |
|---|---|---|---|
| bagnar | lock | pass | 0 |
| bagnar | logic | n/a | 0 |
| bagnar | liberty | n/a | 0 |
| bagnar | arcs | n/a | 0 |
| bagnar | reference | n/a | 0 |
| bagnar | spec | pass | 2508 |
| bagnar | rebuilt | n/a | 0 |
| bagnar | goals | n/a | 0 |
| bagnar | faults | fail | 355 |
| lna | lock | pass | 1 |
| lna | drc | pass | 20 |
| lna | lvs | pass | 4 |
| lna | pex | pass | 4 |
| lna | lef | n/a | 0 |
| lna | spec | pass | 8 |
| lna | rebuilt | n/a | 0 |
| lna | goals | n/a | 0 |
| lna | faults | pass | 7 |
| sum of checks | | | 2908 |

Runs under `build/signoff/bagnar/spec`:

| Bench | Runs | Wall time, summed (s) | Longest run (s) |
|---|---|---|---|
| model | 5 | 5630 | 1582 |
| bias_start | 35 | 4235 | 237 |
| lna_kick | 5 | 2563 | 655 |
| rx_p1db | 1 | 1619 | 1619 |
| rx_cg | 5 | 1244 | 299 |
| rx_band | 1 | 750 | 750 |
| lna_dc | 35 | 561 | 20 |
| bias_loop | 5 | 191 | 50 |
| lna_noise | 5 | 24 | 6 |
| rx_dc | 1 | 18 | 18 |
| lna_sp | 5 | 15 | 5 |

The model bench is the long pole. At typical it runs `rx_p1db` on the
transistors again for `model_p1db`, five 18 ns transients in series, after
its fit, so that one run took 26 minutes while sharing the machine. The
settled reads lengthened every receiver transient from 8 to 18 ns. Against
the previous CI run (`rx_cg` 242 s, `rx_band` 157 s, `rx_p1db` 407 s, summed
over their runs) they grew 3.5 to 5 times, of which about half is the longer
runs and the rest the shared machine. The next steps to shed time, none of
which drops a corner, a sample or a row, are: the model bench starting the
transistors' `rx_p1db` in parallel with its fit rather than after it, and
`lna_kick` with shorter gaps between its kicks.

## Later run

A later `bash .ci/run` from a clean clone of commit 36fe44a, which differs
from the design above only in lna2_core's output shunt pad, had the machine
to itself: 18 min 40 s of wall time and 103 CPU-minutes (101 min 47 s user,
53 s system), within both aims. It exited 0, with `SIGNOFF OPEN` for
`signoff/bagnar.toml` (only the IF shunt slip fault open) and `SIGNOFF PASS`
for `signoff/lna.toml` (`lna2_shunt_pad.md`, section 3). Each bench's share,
from `python3 tools/ci_times.py` with `--spec` on that clone's run folders
(summed over run folders, first to last file time):

| Bench | Runs | Wall time, summed (s) | Longest run (s) |
|---|---|---|---|
| model | 5 | 1605 | 530 |
| bias_start | 35 | 1474 | 59 |
| lna_kick | 5 | 688 | 172 |
| rx_p1db | 1 | 520 | 520 |
| rx_cg | 5 | 472 | 107 |
| rx_band | 1 | 258 | 258 |
| lna_dc | 35 | 197 | 9 |
| bias_loop | 5 | 43 | 12 |
| lna_noise | 5 | 9 | 2 |
| rx_dc | 1 | 7 | 7 |
| lna_sp | 5 | 5 | 1 |

Of the checks, bagnar's spec took 866 s and its faults 187 s; lna's took
20 s in all.

The same command from a clean clone of commit c1ba6ff, whose GDS equals
36fe44a's, took 20 min 10 s of wall time and 114 CPU-minutes (113 min 28 s
user, 1 min 1 s system), exited 0 with the same two verdicts, and wrote a
`values.csv` byte for byte equal to 36fe44a's.
