* ==============================================================================
* lna.sp: two-stage current-reuse LNA with coils and lines
* ==============================================================================

.include passives.sp
.include lna1_core.sp
.include lna2_core.sp

.subckt lna vdd vss rf_in rf_out vbl1 vbl2 vbu

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
xs1    vdd vss rf_in s1_bx s1_ba s1_ea s1_ca s1_eb s1_bi s1_bb s1_cb s2_ba s1_vst vbl1 vbu lna1_core
xlb1   s1_bx  s1_ba   coil l=160p                       $ input match with xcin
xle1   s1_ea  vss     coil l=28.5p                      $ sets the real part of Zin
xtl1   s1_ca  s1_eb   vss line l=145p c=26f             $ 75 ohm line, Qa's load
xlbb1  s1_bi  s1_bb   coil l=30p
xld1   s1_cb  s1_vst  coil l=196p                       $ centres the band on the drawn core

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
* The output match presents about 60 ohm to Qb, so its collector swing stays
* low.
xs2    vdd vss s2_ba s2_ea s2_ca s2_eb s2_bi s2_bb s2_cb rf_out s2_vst vbl2 vbu lna2_core
xle2   s2_ea  vss     coil l=500p                       $ keeps Qa's base-emitter swing small
xtl2   s2_ca  s2_eb   vss line l=169p c=30f             $ 75 ohm line, tuned with the 30 fF arm
xlbb2  s2_bi  s2_bb   coil l=950p                       $ high source impedance at Qb's base
xld2   s2_cb  s2_vst  coil l=230p                       $ with xcout, about 60 ohm at Qb's collector

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
xlo    rf_out vss     coil l=1n                         $ DC path for the output node

.ends lna
