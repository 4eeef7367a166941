# Schematic against extracted

The two LNA cores and the bias are drawn by `layout/cores.py` and extracted
by `signoff` (capacitance only, Magic). The coils and lines stay lumped in
`cells/lna.sp` and are tuned for the extracted cores, with the leads of the
drawn pins counted in them. The mixer and IF buffer are not drawn and are
schematic in every column. Every figure below is for the design of the CI run
in `runs/ci_times.md` (commit 9223747).

## 1. LNA and receiver

The extracted column comes from that CI run (`signoff run
signoff/bagnar.toml`, whose run folders also hold the printed S21 at
60 GHz). The schematic column was made on commit ce7f696, whose design
equals it, by `signoff sim signoff/bagnar.toml lna_sp lna_noise rx_cg rx_p1db
--corner tt,ss_hot --schematic --samples 0 -j 2`. The drawn cores'
schematics carry no estimated wire loads, so this column has none. The last
column adds the layout's wiring estimate to the extracted cores
(`runs/wiring.md`, typical figures at tt and the high-resistance figures at
ss_hot), made on commit c27c3a0, whose cores and coils equal these and whose
bias still had the npn13G2 start-up clamp and 4.4 pF references.

| Figure | Corner | Schematic | Extracted | Extracted with wiring |
|---|---|---|---|---|
| S21 at 60 GHz (dB) | tt | 15.03 | 13.30 | |
| S21 at 60 GHz (dB) | ss_hot | 10.16 | 8.93 | |
| S21 ripple, 57 to 62 GHz (dB) | tt | 0.47 | 1.50 | 1.36 |
| S21 ripple, 57 to 62 GHz (dB) | ss_hot | 0.25 | 2.09 | 1.87 |
| S11 worst, 57 to 62 GHz (dB) | tt | -7.00 | -9.68 | -9.86 |
| S11 worst, 57 to 62 GHz (dB) | ss_hot | -8.03 | -11.16 | -11.79 |
| NF at 60 GHz (dB) | tt | 3.90 | 3.79 | 3.88 |
| NF at 60 GHz (dB) | ss_hot | 5.60 | 5.45 | 5.76 |
| mu, least | tt | 1.166 | 1.166 | 1.166 |
| mu, least | ss_hot | 1.165 | 1.166 | 1.166 |
| Conversion gain (dB) | tt | 12.53 | 10.72 | |
| Conversion gain (dB) | ss_hot | 7.36 | 5.98 | |
| Input P1dB (dBm) | tt | not read | -22.82 | |

Without its wiring capacitance the LNA has 1.2 to 1.7 dB more gain, and its
S11 at tt misses the row's -8 dB, because the coils are tuned for the drawn
cores. On the schematic the input P1dB was not read: at -23 dBm the gain
settled with a time constant of 7.4 ns, which asks for 14.8 ns between the
windows, so `meas.p1db` refused it. Only the extracted figures are signed
off, and the extracted LNA meets every row at the five corners
(`runs/signoff_extracted_table.md`).

## 2. Drawn cells

Area and wiring capacitance from `signoff run
signoff/lna.toml` on the same design (figures `CELL.area_um2` and `CELL.wiring_fF`), run in the working tree because the CI run stopped at the receiver's fault check.

| Cell | Area (um2) | Wiring capacitance (fF) |
|---|---|---|
| lna1_core | 6,330 | 214.5 |
| lna2_core | 6,278 | 201.6 |
| bias | 90,974 | 1,645.0 |

## 3. Wiring

Capacitance-only extraction leaves out the resistance and inductance of the
drawn wiring. `make layout` prints each LNA path's resistance from the drawn
geometry and the kit's sheet and via figures, and `make wiring` puts those
resistances and the leads' inductance in series at the pins of the extracted
cores (`runs/wiring.md`). The last column of section 1 comes from that run.
