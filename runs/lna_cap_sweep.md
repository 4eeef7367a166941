# Capacitance added on the LNA core nodes

Every figure here comes from the schematic of the third LNA cut, in which
both upper emitters sit on their bypass. The decks are written and run by
`python3 tools/lna_cap_sweep.py` (defaults: sweep at tt, 1 fF; noise at
ss_hot, 3 fF), which puts them in `build/cap_sweep/` with a configuration
that includes `signoff/bagnar.toml`, and runs each through `signoff sim ...
--samples 0`. The decks are copies of `benches/lna_sp.sp` and
`benches/lna_noise.sp` with capacitors added from the core nodes to ground
(or across the series capacitors, where the table says "to").

## 1. S21 at 60 GHz with 1 fF on one node at a time

The sweep ran at tt. No node moves S21 by more than 0.34 dB, against 0.5 dB
allowed. The largest moves are at Qa2's emitter (`s2_ea`, on the 500 pH
coil) and Qb2's base (`s2_bb`, on the 1 nH base coil), where the stage-2
resonances are sharpest.

| Node | S21 at 60 GHz (dB) | Change (dB) |
|---|---|---|
| none | 13.889 | |
| rf_in | 13.909 | +0.020 |
| s1_bx | 13.915 | +0.026 |
| s1_ba | 13.846 | -0.043 |
| s1_ea | 13.881 | -0.008 |
| s1_ca | 13.836 | -0.053 |
| s1_eb | 13.892 | +0.003 |
| s1_bi | 13.812 | -0.077 |
| s1_bb | 13.806 | -0.083 |
| s1_cb | 14.003 | +0.114 |
| s1_vst | 13.889 | +0.000 |
| xs1_nla | 13.889 | +0.000 |
| xs1_nlb | 13.889 | +0.000 |
| s2_ba | 13.891 | +0.002 |
| s2_ea | 13.551 | -0.339 |
| s2_ca | 14.021 | +0.132 |
| s2_eb | 13.893 | +0.004 |
| s2_bi | 13.906 | +0.016 |
| s2_bb | 13.597 | -0.293 |
| s2_cb | 13.837 | -0.052 |
| s2_vst | 13.889 | +0.000 |
| xs2_nla | 13.889 | -0.000 |
| xs2_nlb | 13.889 | +0.000 |
| rf_out | 13.904 | +0.015 |
| vbl1 | 13.889 | +0.000 |
| vbl2 | 13.889 | +0.000 |
| vbu | 13.889 | +0.000 |
| s1_ca to s1_bi | 13.947 | +0.058 |
| s1_cb to s2_ba | 13.909 | +0.020 |
| s2_ca to s2_bi | 13.863 | -0.026 |
| s2_cb to rf_out | 13.872 | -0.017 |

## 2. Noise figure with 3 fF on every core node

With 3 fF on each of the 26 nodes of the table above at once, `lna_noise`
gave an NF of 5.999 dB at ss_hot, against 5.633 dB without them. The aim for
this run is at most 5.5 dB, so it is missed by 0.5 dB, and the figure sits at
the specification's 6 dB row. The second cut, with emitter coils on both
upper devices, moved only from 5.280 to 5.301 dB in the same run. The
difference comes from stage 2's base and emitter coils, which added
capacitance detunes.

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

The NF cost of each run was measured on the second cut at ss_hot with 2 ohm of ideal resistance
put in series at Qa's base and at its emitter, in scratch copies of the
`lna_noise` deck. The base took the NF from 5.280 to 5.440 dB (0.080 dB per
ohm) and the emitter to 5.372 dB (0.046 dB per ohm). The base figure is about
eight times the 0.01 dB per ohm that the review assumed. With the high
variant and about 20 % more for 85 C (a metal temperature coefficient of 0.35 %/K, assumed and not
taken from the kit), the wiring costs about 0.15 dB. On the third cut the estimate for the
extracted core at ss_hot is therefore 6.00 + 0.15 = 6.15 dB, above the
specification's 6 dB row. The per-ohm costs were not measured again on the
third cut.
