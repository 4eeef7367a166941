# Capacitance added on the LNA core nodes

Every figure here comes from the schematic of the second LNA cut. The decks
are written and run by `python3 tools/lna_cap_sweep.py` (defaults: sweep at
tt, 1 fF; noise at ss_hot, 3 fF), which puts them in `build/cap_sweep/` with a
configuration that includes `signoff/bagnar.toml`, and runs each through
`signoff sim ... --samples 0`. The decks are copies of `benches/lna_sp.sp` and
`benches/lna_noise.sp` with capacitors added from the core nodes to ground
(or across the series capacitors, where the table says "to").

## 1. S21 at 60 GHz with 1 fF on one node at a time

The sweep ran at tt. Stage 2's gain is now set by Qb's emitter coil and a
divider of 45 fF and 30 fF at Qb's base, so no node moves S21 by more than
0.12 dB, against 0.5 dB allowed and the first cut's 2.1 dB for 1 fF between
`s2_ca` and `s2_bi`.

| Node | S21 at 60 GHz (dB) | Change (dB) |
|---|---|---|
| none | 11.857 | |
| rf_in | 11.858 | +0.001 |
| s1_bx | 11.865 | +0.008 |
| s1_ba | 11.807 | -0.050 |
| s1_ea | 11.847 | -0.011 |
| s1_ca | 11.871 | +0.014 |
| s1_eb | 11.859 | +0.002 |
| s1_es | 11.816 | -0.042 |
| s1_bi | 11.853 | -0.005 |
| s1_bb | 11.866 | +0.008 |
| s1_cb | 11.943 | +0.085 |
| s1_vst | 11.858 | +0.000 |
| xs1_nla | 11.857 | +0.000 |
| xs1_nlb | 11.857 | -0.000 |
| s2_ba | 11.855 | -0.002 |
| s2_ea | 11.748 | -0.110 |
| s2_ca | 11.922 | +0.065 |
| s2_eb | 11.860 | +0.003 |
| s2_es | 11.745 | -0.113 |
| s2_bi | 11.822 | -0.035 |
| s2_bb | 11.844 | -0.013 |
| s2_cb | 11.881 | +0.024 |
| s2_vst | 11.857 | +0.000 |
| xs2_nla | 11.857 | -0.000 |
| xs2_nlb | 11.857 | +0.000 |
| rf_out | 11.922 | +0.065 |
| vbl1 | 11.857 | +0.000 |
| vbl2 | 11.857 | +0.000 |
| vbu | 11.857 | +0.000 |
| s1_ca to s1_bi | 11.864 | +0.006 |
| s1_cb to s2_ba | 11.875 | +0.018 |
| s2_ca to s2_bi | 11.948 | +0.090 |
| s2_cb to rf_out | 11.825 | -0.032 |

## 2. Noise figure with 3 fF on every core node

With 3 fF on each of the 28 nodes of the table above at once, `lna_noise`
gave an NF of 5.301 dB at ss_hot, against 5.280 dB without them. The aim
for this run is at most 5.5 dB.

## 3. Resistance of Qa's base and emitter runs

Capacitance-only extraction leaves out the resistance of stage 1's base and
emitter wiring, so it is estimated here by hand for runs drawn short and
wide. The sheet and via resistances are those of the kit's Magic extraction
rules (resistance section, typical and high-resistance variants). The
geometry is the plan for the drawn core and is not yet drawn.

| Item | Typical | High |
|---|---|---|
| Metal1 sheet resistance | 110 mohm/sq | 135 mohm/sq |
| Metal2 sheet resistance | 88 mohm/sq | 103 mohm/sq |
| Via1, one cut | 9 ohm | 20 ohm |

The runs assumed are listed below, each strapped on Metal1 and Metal2 with a
via array of 24 cuts at the device end.

| Run | Size | Metal | Vias | Typical | High |
|---|---|---|---|---|---|
| input coil pin to Qa's base | 12 by 4 um, 3 squares | 0.15 ohm | 0.38 ohm | 0.53 ohm | 1.01 ohm |
| Qa's emitter strap to the emitter coil pin | 10 by 6 um, 1.7 squares | 0.08 ohm | 0.38 ohm | 0.46 ohm | 0.93 ohm |

The NF cost of each run was measured at ss_hot with 2 ohm of ideal resistance
put in series at Qa's base and at its emitter, in scratch copies of the
`lna_noise` deck. The base took the NF from 5.280 to 5.440 dB (0.080 dB per
ohm) and the emitter to 5.372 dB (0.046 dB per ohm). The base figure is about
eight times the 0.01 dB per ohm that the review assumed. With the high
variant and about 20 % more for 85 C (a metal temperature coefficient of 0.35 %/K, assumed and not
taken from the kit), the wiring costs about 0.15 dB, so the estimate for the
extracted core at ss_hot is 5.30 + 0.15 = 5.45 dB.
