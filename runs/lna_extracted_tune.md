# LNA retuned for its extracted cores

Both LNA cores and the bias are simulated here from their extracted layout
(capacitance only, `build/gds/*.gds` from `make layout`). The coils and lines
stay lumped in `cells/lna.sp`, and the mixer and IF buffer stay schematic, so
`signoff sim` on `signoff/bagnar.toml` prints its rows as "on the schematic".
Every figure below comes from that mix of extracted cores and schematic
downconverter.

Every figure was printed by `signoff sim signoff/bagnar.toml BENCH --corner
CORNERS --samples 0 --out build/DIR -j 2` (signoff 1.6c) at commit c74dd9c,
with at most two ngspice runs at a time. `signoff run signoff/lna.toml --only
drc,lvs` passed on the same layout (zero DRC errors, LVS match on all three
cells).

## 1. Changes

The wiring of the drawn cores adds about 5 to 14 fF on each RF node. On the
previous values the extracted LNA peaked near 53 GHz and read an NF of
6.40 dB at ss_hot. Sweeps of the extracted decks showed that most of the
loss sits at Qb2's base (`s2_bb`, about 8 fF), where the 1 nH base coil
detunes, and that the NF at ss_hot follows the gain ahead of Qb2 at about
0.25 dB for each dB of S21. The values below were chosen for an NF near
5.75 dB at ss_hot with the least compression at typical.

The table lists each changed value.

| Instance | Was | Now | Reason |
|---|---|---|---|
| `xlb1` | 158 pH | 160 pH | input match with the extra 5 fF on `s1_bx` and `s1_ba` |
| `xle1` | 32 pH | 28.5 pH | lower noise match at ss_hot, S11 stays below -12 dB |
| `xld1` | 209 pH | 196 pH | centres stage 1 on the band, ripple at ss_cold 2.44 dB |
| `xlbb2` | 1000 pH | 950 pH | restores Qb2's drive against the wiring on `s2_bb` |
| `xld2` | 184 pH | 230 pH | output tank with the drawn `s2_cb` |
| `xrcb` (lna1_core) | 250 ohm (l=1.65u) | 500 ohm (l=3.58u) | less collector current swing in Qb1 for the same drive |

Qb1's collector current, not its voltage, sets stage 1's compression. A
transient probe of the LNA output at tt (scratch copy of the `rx_p1db` deck,
three RF levels, 3.3 ns, old coil values) showed `s1_cb` compressing by
0.32 dB at -23 dBm with about 460 ohm (l=3.3u) against 0.34 dB with 250 ohm,
while its swing rose by 2.2 dB.
`xrcb` was changed in `cells/lna1_core.sp` and in the device tuple of
`lna1_core` in `layout/cores.py` together. The cell area did not change.

## 2. LNA at the five corners

The table gives `lna_sp`, `lna_noise` and `lna_dc` on the extracted cores
(`--out build/t1` and `build/t1dk`).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 at 60 GHz (dB) | 13.43 | 11.51 | 8.54 | 17.94 | 14.95 |
| S21 ripple, 57 to 62 GHz (dB) | 1.87 | 2.44 | 2.41 | 1.12 | 1.18 |
| S11 worst, 57 to 62 GHz (dB) | -12.26 | -12.05 | -13.20 | -12.62 | -13.07 |
| mu least, 1 to 120 GHz | 1.1625 | 1.1617 | 1.1618 | 1.1633 | 1.1635 |
| NF at 60 GHz (dB) | 3.938 | 4.086 | 5.739 | 2.721 | 3.907 |
| VCE least (V) | 1.2096 | 1.1652 | 1.1616 | 1.2600 | 1.2519 |
| VCE largest (V) | 1.2203 | 1.1702 | 1.1659 | 1.2634 | 1.2716 |
| stage current, both stages (mA) | 6.23 | 5.34 | 5.94 | 7.34 | 7.34 |

The NF at ss_hot is 5.74 dB against the specification's 6 dB. The base and
emitter wiring resistance of Qa1, which capacitance-only extraction leaves
out, was estimated at about 0.15 dB in the capacitance sweep record, so the
figure with it is about 5.89 dB. `signoff sim signoff/lna.toml lna_noise`
gave the same 5.739 dB at ss_hot and 3.938 dB at tt.

## 3. Kicked transient

The table gives `lna_kick` on the extracted cores (`--out build/t1dk`), each
node's decay 2 ns after its kick in dB below its peak. The project row
(at least 20 dB) is missed at every corner by `s1_eb`.

| Node | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| s1_ca | 32.6 | 34.3 | 31.1 | 34.2 | 31.6 |
| s1_eb | 14.9 | 14.7 | 11.3 | 19.5 | 15.6 |
| s1_bi | 38.0 | 36.7 | 33.6 | 41.2 | 39.1 |
| s1_bb | 40.0 | 38.6 | 36.0 | 42.7 | 41.1 |
| s1_cb | 83.2 | 68.4 | 62.7 | 71.0 | 77.0 |
| s1_vst | 62.8 | 49.4 | 37.9 | 59.9 | 55.7 |
| s1_nla | 25.2 | 23.5 | 26.8 | 27.0 | 26.6 |
| s1_nlb | 27.2 | 25.1 | 23.5 | 30.2 | 28.9 |
| s2_ca | 43.9 | 46.9 | 43.5 | 42.9 | 42.0 |
| s2_eb | 23.4 | 24.4 | 22.9 | 23.8 | 22.9 |
| s2_bi | 44.5 | 41.9 | 42.4 | 45.9 | 46.7 |
| s2_bb | 46.3 | 44.5 | 45.2 | 46.2 | 47.6 |
| s2_cb | 61.9 | 59.9 | 67.0 | 61.7 | 63.7 |
| s2_vst | 62.9 | 62.5 | 48.7 | 59.2 | 60.5 |
| s2_nla | 27.9 | 24.7 | 29.8 | 32.8 | 32.1 |
| s2_nlb | 29.5 | 26.6 | 26.2 | 32.1 | 32.1 |

The miss is not a ringing mode and does not come from this retune. A scratch
copy of the ss_hot deck with the old coil values and the old 250 ohm `xrcb`
on the same extraction gave the same 11.27 dB. Probing that deck shows a
slow drift rather than a ring. After the first kick (into `s1_ca` at 1 ns)
`vbl1` falls by about 4.5 mV over the next 10 ns, and `s1_eb` and `s1_ca`
rise with it by about 10 mV, so the residue 2 ns after the `s1_eb` kick is
the drift. Without kicks (200 ns, 10 ps step) `vbl1` settles by only 0.7 mV
within 15 ns. The same ss_hot deck with old coil values gave 11.34 dB with
the schematic bias in place of the drawn one, 11.58 dB with the schematic
cores, 11.69 dB with all three cells schematic, and 11.29 dB with the
extracted couplings to `vbl`, `nla`, `vbu` and `nlb` removed from stage 1.
The drift is therefore not caused by the drawn cells' wiring. The present
schematic misses the row too, although the third cut recorded 23.5 dB for
`s1_eb` at ss_hot. What changed between the two was not found, and the bias
and the cores' bias feeds were not changed here.

## 4. Receiver

`rx_cg` (`--out build/t1cg`) gave a conversion gain of 10.64 dB at tt and
5.41 dB at ss_hot. The tt figure is 0.64 dB above the +10 dB aim. `rx_p1db`
at tt (`--out build/t1p1`) is given in the table below.

| RF level (dBm) | -40 | -30 | -26 | -23 | -20 | -17 | -14 |
|---|---|---|---|---|---|---|---|
| Conversion gain (dB) | 10.80 | 10.64 | 10.35 | 9.88 | 8.96 | 7.28 | 4.86 |

The input P1dB at tt is -22.75 dBm, 1.25 dB inside the specification's
-24 dBm and short of the -20 dBm aim. Before the retune the extracted LNA gave
8.44 dB at tt, 3.37 dB at ss_hot and -21.33 dBm, with an NF of 6.40 dB at
ss_hot. Every dB of NF recovered at ss_hot cost about 2 dB of P1dB at tt
between the two cuts.
