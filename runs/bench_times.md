# Bench run times

The whole `signoff run signoff/bagnar.toml` took 735 s of wall time on 8 cores.
The table gives the CPU time of each bench's run at typical, and the total over
all its corners and mismatch samples, read from the run folders of that run.
Each ngspice run uses one thread.

| Bench | Typical (s) | Runs | Total (s) |
|---|---|---|---|
| rx_cg | 52 | 5 | 269 |
| rx_band | 149 | 1 | 149 |
| rx_p1db | 399 | 1 | 399 |
| rx_dc | 5 | 1 | 5 |
| lna_sp | 2 | 5 | 13 |
| lna_noise | 3 | 5 | 17 |
| lna_dc | 6 | 35 | 219 |
| bias_start | 126 | 35 | 4504 |
| bias_loop | 21 | 5 | 104 |
| all | | | 5679 |

bias_start dominates, because each of its 35 runs holds a 100 us supply ramp.
On a 2-core machine the whole run would take about 50 minutes.
