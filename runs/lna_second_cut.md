# Second LNA cut on the schematic

Every figure here comes from the schematic (no layout is drawn yet) and was
printed by `signoff sim signoff/bagnar.toml BENCH --corner CORNER --out
build/r/NAME/BENCH_CORNER -j 1 --samples 0`, two runs at a time, unless a
section names another command. The receiver benches ran after the mixer's
RF-model switch was merged, with `trtol=20` from `signoff/bagnar.toml`.

## 1. LNA benches at the five corners

The table gives each figure of `lna_sp`, `lna_noise`, `lna_dc` and
`bias_loop`. The `bias_loop` runs were made before the last change (stage 1's
emitter coil from 60 to 100 pH), which does not reach the bias loops. The least mu sits at 17 or 18 GHz at every corner, below the
band.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 at 60 GHz (dB) | 11.86 | 11.50 | 8.93 | 14.26 | 11.97 |
| S21 ripple, 57 to 62 GHz (dB) | 0.32 | 0.45 | 0.45 | 0.22 | 0.20 |
| S11 worst, 57 to 62 GHz (dB) | -11.82 | -11.95 | -13.47 | -11.16 | -11.24 |
| mu least, 1 to 120 GHz | 1.0757 | 1.0781 | 1.0782 | 1.0731 | 1.0732 |
| frequency of least mu (GHz) | 17 | 17 | 17 | 18 | 18 |
| NF at 60 GHz (dB) | 3.743 | 3.776 | 5.280 | 2.645 | 3.802 |
| VCE least (V) | 1.2111 | 1.1577 | 1.1602 | 1.2622 | 1.2634 |
| VCE largest (V) | 1.2204 | 1.1745 | 1.1672 | 1.2673 | 1.2684 |
| stage current, both stages (mA) | 6.22 | 5.72 | 6.22 | 7.07 | 6.73 |
| bias loop phase margin, least (deg) | 66.6 | 72.2 | 74.2 | 60.5 | 59.2 |

## 2. Kicked transient

`lna_kick` drives 2 mA for 2 ps into one inner node every 3 ns, and
`meas.kick` prints how far each node's response has fallen 2 ns after its
kick (dB below its peak). The table gives each node at each corner. No node
rings after the first few hundred picoseconds. The slowest responses are
monotonic tails, of the base feeds through vbu's slow loop and of the upper
emitters, whose tail keeps growing for about 3 ns as a thermal response
would. The feeds therefore carry 0.2 pF, vbu carries 2 pF in each core and
the upper emitter bypasses are 0.4 pF.

| Node | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| s1_ca | 45.8 | 47.6 | 43.6 | 48.2 | 44.7 |
| s1_eb | 28.4 | 28.3 | 23.7 | 34.4 | 29.1 |
| s1_es | 53.1 | 53.1 | 47.6 | 61.8 | 53.9 |
| s1_bi | 40.6 | 39.1 | 37.5 | 42.6 | 41.7 |
| s1_bb | 42.8 | 42.1 | 41.3 | 43.6 | 42.9 |
| s1_cb | 70.0 | 68.4 | 75.4 | 69.6 | 73.3 |
| s1_vst | 63.0 | 59.2 | 50.5 | 63.5 | 63.5 |
| s1_nla | 28.6 | 26.3 | 30.3 | 31.5 | 30.8 |
| s1_nlb | 27.8 | 25.9 | 24.2 | 30.7 | 29.3 |
| s2_ca | 45.6 | 50.6 | 47.5 | 41.6 | 42.7 |
| s2_eb | 28.9 | 29.7 | 29.9 | 28.7 | 28.5 |
| s2_es | 46.8 | 48.5 | 49.1 | 44.6 | 45.2 |
| s2_bi | 38.1 | 36.0 | 35.6 | 39.7 | 39.7 |
| s2_bb | 38.3 | 36.4 | 36.2 | 40.2 | 40.1 |
| s2_cb | 67.5 | 64.4 | 70.8 | 68.7 | 70.4 |
| s2_vst | 52.6 | 54.8 | 51.6 | 49.3 | 51.2 |
| s2_nla | 32.7 | 32.1 | 36.5 | 28.6 | 28.6 |
| s2_nlb | 28.1 | 25.4 | 24.2 | 31.1 | 30.4 |
| least (kick_decay_min_db) | 27.8 | 25.4 | 23.7 | 28.6 | 28.5 |

## 3. Receiver at typical and ss_hot

`rx_cg` gave a conversion gain of 7.59 dB at tt and 3.91 dB at ss_hot, and
`rx_p1db` an input P1dB of -19.12 dBm at tt (gains 7.65, 7.59, 7.49, 7.32,
6.94, 5.97 and 4.33 dB at -40, -30, -26, -23, -20, -17 and -14 dBm). The
ss_hot and P1dB runs used a copy of the configuration and cells in `build/`
holding the same design. With stage 1's emitter coil at 60 pH the figures
were 9.21 dB, 5.27 dB and -21.09 dBm. `down_cg` alone gave -3.83 dB at tt.

## 4. Stage that compresses first

The stage outputs were probed in a scratch copy of the `rx_cg` deck at tt,
with the RF level swept by `alter` and each node's 60 GHz (or 5.8 GHz)
amplitude taken over the 5 ns window. The table gives each node's
compression against its -40 dBm gain. Qb of stage 1 compresses first
(`s1_cb`). At -20 dBm Qa of stage 2 adds about 0.2 dB, Qb of stage 2 about
0.05 dB, and the mixer and the buffer about 0.15 dB between them.

| RF level (dBm) | s1_bb | s1_cb | s2_ba | s2_ca | s2_bb | s2_cb | lna_out | buf_in | if_out |
|---|---|---|---|---|---|---|---|---|---|
| -26 | +0.00 | -0.06 | -0.07 | -0.10 | -0.10 | -0.13 | -0.12 | -0.15 | -0.16 |
| -22 | +0.02 | -0.16 | -0.21 | -0.31 | -0.31 | -0.36 | -0.33 | -0.40 | -0.43 |
| -20 | +0.06 | -0.30 | -0.38 | -0.56 | -0.56 | -0.61 | -0.58 | -0.67 | -0.72 |
| -18 | +0.23 | -0.66 | -0.78 | -1.06 | -1.05 | -1.10 | -1.05 | -1.18 | -1.25 |
| -16 | +0.69 | -1.47 | -1.63 | -1.96 | -1.94 | -2.00 | -1.95 | -2.11 | -2.20 |

## 5. Line model with a ground pin

`lna_sp` at tt wrote the same `lna_sp.txt`, byte for byte, before and after
the line's shunt capacitors were moved from node 0 to its new ground pin
(s21_60_db 15.663 dB at tt in the design as it stood then).
