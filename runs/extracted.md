# Schematic against extracted

The two LNA cores and the bias are drawn by `layout/cores.py` and extracted
by `signoff` (capacitance only, Magic). The coils and lines stay lumped in
`cells/lna.sp`, and were retuned for the extracted cores
(`runs/lna_extracted_tune.md`). The mixer and IF buffer are not drawn and are
schematic in every column. The figures below are for the design of commit
fc9c3f4, before stage 1's interstage rppd went from 500 ohm to 1.42 kohm and
stage 2's output shunt from 70 to 52 ohm for the crossed corners
(`runs/crossed_nf.md`). Qa's wiring, which the hand estimate of section 4
covers (section 3), did not change.

## 1. LNA and receiver

The extracted column comes from the CI run of `runs/ci_times.md` (`signoff
run signoff/bagnar.toml`, whose run folders also hold the printed S21 at
60 GHz). The schematic column was made by `signoff sim signoff/bagnar.toml
lna_sp lna_noise rx_cg rx_p1db --corner tt,ss_hot --schematic --samples 0`
with the same retuned coils; the drawn cores' schematics carry no estimated
wire loads any more, so this column has none. The last column is the third
LNA cut before the retune, on the schematic with its estimated wire loads
(`runs/lna_third_cut.md`).

| Figure | Corner | Schematic, retuned coils | Extracted | Third cut, schematic |
|---|---|---|---|---|
| S21 at 60 GHz (dB) | tt | 15.57 | 13.64 | 13.89 |
| S21 at 60 GHz (dB) | ss_hot | 10.65 | 8.73 | 9.28 |
| S21 ripple, 57 to 62 GHz (dB) | tt | 0.26 | 1.92 | 1.10 |
| S21 ripple, 57 to 62 GHz (dB) | ss_hot | 0.49 | 2.45 | 1.36 |
| S11 worst, 57 to 62 GHz (dB) | tt | -8.12 | -12.08 | -9.72 |
| S11 worst, 57 to 62 GHz (dB) | ss_hot | -8.76 | -13.04 | -10.09 |
| NF at 60 GHz (dB) | tt | 3.83 | 3.91 | 3.91 |
| NF at 60 GHz (dB) | ss_hot | 5.49 | 5.69 | 5.63 |
| mu, least | tt | 1.162 | 1.163 | 1.162 |
| mu, least | ss_hot | 1.162 | 1.162 | 1.162 |
| Conversion gain (dB) | tt | 12.96 | 10.98 | 9.71 |
| Conversion gain (dB) | ss_hot | 7.78 | 5.72 | 4.68 |
| Input P1dB (dBm) | tt | -25.53 | -22.74 | -23.52 |

Without its wiring the retuned LNA has about 2 dB more gain, so the
schematic column misses the input P1dB row (-24 dBm); only the extracted
figures are signed off. The extracted LNA meets every row at the five
corners (`runs/signoff_extracted_table.md`).

## 2. Drawn cells

Area and wiring capacitance from the same CI run (`signoff run
signoff/lna.toml`, figures `CELL.area_um2` and `CELL.wiring_fF`).

| Cell | Area (um2) | Wiring capacitance (fF) |
|---|---|---|
| lna1_core | 14,250 | 150.8 |
| lna2_core | 13,398 | 149.6 |
| bias | 108,429 | 1,765.8 |

Each RF node of a core carries about 5 to 14 fF of wiring, against the 3 to
4 fF that the schematic estimated. Most of the bias's wiring sits on its
supply and ground tracks and on the long resistors' serpentines.

## 3. Wiring resistance of Qa1, by hand

Capacitance-only extraction leaves out the resistance of Qa1's base and
emitter runs, so it is estimated here from the drawn geometry of
`layout/cores.py`, with the kit's Magic extraction figures (Metal1 110, Metal2
88 mohm per square typical, 135 and 103 at most; 9 ohm per Via1, 20 at most).

| Run | Drawn | Typical (ohm) | Largest (ohm) |
|---|---|---|---|
| Base strip to Metal2 | 13 Via1 along the strip | 0.69 | 1.54 |
| Base bar | Metal2, 0.3 by 7.4 um, fed along its length (half its end-to-end value) | 1.09 | 1.27 |
| Base lead | Metal2, 0.4 um neck, then 1.95 by 5.5 um to the edge | 0.37 | 0.43 |
| Base, in all | | 2.2 | 3.2 |
| Emitter | the PCell's 32 Via1, its Metal2 strip (1.55 by 7.4 um, fed along its length), then 3.2 by 5.5 um to the edge | 0.66 | 1.08 |

With the sensitivities measured on the second cut at ss_hot (0.080 dB per ohm
at the base, 0.046 dB per ohm at the emitter, `runs/lna_cap_sweep.md`), the
wiring adds about 0.21 dB typical and 0.31 dB at most. The extracted NF at
ss_hot (5.69 dB) then becomes about 5.90 dB, and 6.00 dB with the largest
sheet and via figures, which leaves no margin against the 6 dB limit at that
corner. The aim of 5.5 dB at ss_hot
with 3 fF on every core node was missed on the schematic (5.999 dB,
`runs/lna_cap_sweep.md`).
