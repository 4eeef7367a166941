# LNA cores redrawn to RF wiring rules

Both LNA cores are drawn again by `layout/cores.py` as one band 23 um tall
between two rows of pins. Qa sits with its collector towards the lower edge
and Qb with its collector towards the upper edge, their emitters facing the
bypass capacitor between them. Each device terminal reaches TopMetal1 through
a via tower of 100 to 250 cuts a level, and its pin sits on the nearest edge.
The common ground point of each stage is a via tower on the bypass plate's
upper edge, beside the `ea` pin. A Metal1 and Metal2 ground plane, tied to
the substrate frame, fills the band 2 um clear of every other net. The
decoupling capacitors fill the rest of the band, so `xcsup`, `xcvb` and the
bypass are drawn as rectangles of the same area, and their schematics follow.
The bias drawing is unchanged.

The figures below come from `signoff sim signoff/bagnar.toml BENCH --corner
CORNERS --samples 0 -j 2` (signoff 1.6c) with the LNA cores and the bias
extracted (capacitance only) and the mixer and IF buffer schematic. The
earlier cores ran at commit 64dcf7e (`build/sim/before`), the redrawn cores at
commit 5b9c4d1 (`build/sim/final`). `signoff run signoff/lna.toml --only drc,lvs` passed on the
redrawn cells (zero DRC errors with the antenna and density rules not run,
LVS match on all three cells).

## 1. Path report

`make layout` prints every current and RF path with its resistance at the
kit's typical and high-resistance figures (the kit's Magic technology file,
section "Device and Parasitic extraction"), its lead and the least current
rating of its cuts, and exits non-zero if a path breaks its bound. The
table gives the paths that end at a pin of `lna1_core`. Those of
`lna2_core` are the same within 0.02 ohm, with `out` at 0.124 ohm and its
output shunt fed through 0.367 ohm.

| Pin | Path | Typical (ohm) | ss_hot (ohm) | Bound (ohm) | Lead (um) |
|---|---|---|---|---|---|
| in | cin top plate | 0.014 | 0.016 | 0.5 | 3.0 |
| bx | cin bottom plate | 0.046 | 0.054 | 0.5 | 2.1 |
| ba | Qa base | 0.237 | 0.465 | 0.3 | 8.8 |
| ea | Qa emitter | 0.266 | 0.499 | 0.3 | 14.5 |
| ca | Qa collector | 0.267 | 0.501 | 0.5 | 11.9 |
| bi | cc bottom plate | 0.190 | 0.223 | 0.5 | 12.2 |
| eb | Qb emitter, across the bypass plate | 0.372 | 0.683 | 0.5 | 6.3 |
| bb | Qb base | 0.362 | 0.708 | 0.5 | 8.8 |
| cb | Qb collector | 0.403 | 0.758 | 0.5 | 11.9 |
| out | cout bottom plate | 0.145 | 0.170 | 0.5 | 12.4 |
| vst | csup top plate | 0.012 | 0.014 | 0.5 | 2.6 |
| vdd | supply resistor | 0.123 | 0.252 | 0.5 | 0.0 |
| vss | ground point to the plane | 0.087 | 0.182 | 0.5 | 0.0 |

Leads are measured from the nearest terminal of the pin's net, a device strip
or a capacitor plate, and are counted in the coils of `cells/lna.sp` at
0.5 pH per um. The least current rating of any cut array on a path that
carries the stage current is 8.6 mA (Qb's emitter, TopVia1), against 3.8 mA
at ff_hot. The device contacts are the kit PCells' own. The bias's matched
taps (core emitters, bases and collectors, mirror drains) differ by at most
0.18 mV of IR drop, against 0.54 mV (1 % of the core's delta-VBE), so the
bias was left as drawn.

## 2. Coils

The coils and lines were retuned at tt, ss_hot, ss_cold and ff_cold on the
extracted cores. Stage 1 out and stage 2 ba, and both ports, have no coil, so
their leads are coils of their own (`xlead1` to `xlead3`).

| Instance | Was | Now | Leads included |
|---|---|---|---|
| `xlb1` | 160 pH | 138 pH | 5.4 pH |
| `xle1` | 28.5 pH | 32.4 pH | 7.3 pH |
| `xtl1` | 145 pH | 135 pH | 9.1 pH |
| `xlbb1` | 30 pH | 23.8 pH | 10.5 pH |
| `xld1` | 196 pH | 156 pH | 7.2 pH |
| `xle2` | 500 pH | 386 pH | 7.3 pH |
| `xtl2` | 169 pH | 151 pH | 9.1 pH |
| `xlbb2` | 950 pH | 736 pH | 11.0 pH |
| `xld2` | 230 pH | 175 pH | 7.2 pH |

## 3. LNA rows at the five corners

The table gives every LNA row before and after the redraw.

| Figure | Cores | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 ripple, 57 to 62 GHz (dB) | before | 2.243 | 2.775 | 2.722 | 1.446 | 1.518 |
| | after | 1.495 | 2.093 | 2.092 | 0.773 | 0.840 |
| S11 largest, 57 to 62 GHz (dB) | before | -9.80 | -9.93 | -11.13 | -10.09 | -10.20 |
| | after | -9.68 | -10.00 | -11.15 | -9.87 | -9.81 |
| mu least, 1 to 120 GHz | before | 1.1664 | 1.1655 | 1.1656 | 1.1673 | 1.1675 |
| | after | 1.1664 | 1.1655 | 1.1656 | 1.1673 | 1.1675 |
| NF at 60 GHz (dB) | before | 3.682 | 3.832 | 5.381 | 2.549 | 3.637 |
| | after | 3.795 | 3.928 | 5.455 | 2.632 | 3.779 |
| VCE least (V) | before | 1.2096 | 1.1652 | 1.1616 | 1.2600 | 1.2519 |
| | after | 1.2093 | 1.1649 | 1.1631 | 1.2606 | 1.2516 |
| VCE largest (V) | before | 1.2203 | 1.1702 | 1.1659 | 1.2634 | 1.2716 |
| | after | 1.2207 | 1.1705 | 1.1660 | 1.2636 | 1.2721 |
| Stage current, least of the two (mA) | before | 3.055 | 2.626 | 2.942 | 3.526 | 3.582 |
| | after | 3.105 | 2.664 | 2.970 | 3.622 | 3.652 |
| Kick decay, least (dB) | before | 22.76 | 21.58 | 21.86 | 23.04 | 23.09 |
| | after | 22.72 | 21.78 | 21.14 | 22.99 | 23.03 |
| S21 at 60 GHz (dB), reported | before | 13.65 | 11.62 | 8.65 | 18.26 | 15.31 |
| | after | 13.30 | 11.61 | 8.91 | 17.40 | 14.58 |

The "before" cores carried their wiring resistance unseen. With the path
resistances and leads put back at the pins, the redrawn cores still meet
every LNA row at tt and ss_hot (`runs/wiring.md`, NF 5.76 dB at ss_hot).

## 4. Receiver at typical

`rx_cg` and `rx_p1db` ran at tt with the redrawn cores and the receiver
benches as they stand at commit 5b9c4d1 (read window 3 to 8 ns).

| Figure | Before | After |
|---|---|---|
| Conversion gain (dB) | 10.96 | 10.67 |
| Input P1dB (dBm) | -23.62 | -22.84 |

The "before" figures are those of the signed CI run (`signoff_extracted_values.csv`).

## 5. Crossed corners

`lna_sp`, `lna_noise` and `lna_dc` ran at the twelve crossings of *Crossed
corners* (section 1) through a scratch configuration
(`build/xnf/crossed.toml`, which includes the wiring run's configuration) on
the cores of commit 2802b7c, whose Qa emitter column and ground point were
then enlarged. Every row held there: ripple at most 2.02 dB, S11 at most
-9.24 dB, mu at least 1.1655, VCE 1.154 to 1.271 V, and NF at most 5.94 dB
(ss_pfast_hot). The two crossings with the highest NF ran again on the final
cores, with and without the wiring of `make wiring`.

| Crossing | NF extracted (dB) | With wiring, typical figures (dB) | With wiring, high figures (dB) |
|---|---|---|---|
| ss_pfast_hot | 5.966 | 6.125 | 6.336 |
| mos_ff_hbt_ss_hot | 5.649 | 5.787 | 5.977 |

With the wiring estimate the LNA misses 6 dB at ss_pfast_hot, slow
transistors with fast passives at 85 C, as the signed cores did (about
6.05 dB by the earlier estimate). A retune on scratch copies of these decks
reached 5.92 dB there with the typical figures (`xlb1` 146 pH, `xlbb1`
28 pH, `xle2` 363 pH, `xtl2` 160 pH, `xlbb2` 733 pH, `xld2` 197 pH), but it
raises S21 at tt by 0.6 dB, which would cost about as much of the input
P1dB, so it was not taken.
