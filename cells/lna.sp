* ==============================================================================
* lna.sp: two-stage current-reuse LNA with coils and lines
* ==============================================================================

.include passives.sp
.include lna1_core.sp
.include lna2_core.sp

.subckt lna vdd vss rf_in rf_out vbl1 vbl2 vbu

* ------------------------------------------------------------------------------
* Leads
* ------------------------------------------------------------------------------
* Each core pin sits at the edge of its cell, up to 15 um of wide line from
* its device over the ground plane (about 0.5 pH per um, lengths from the
* layout script's path report). A coil or line between two pins includes both
* leads in its value, so the spiral itself is that much smaller. Pins with no
* coil get their leads here.
xlead1 rf_in  s1_in   coil l=1.5p                       $ in 3.0 um
xlead2 s1_out s2_ba   coil l=10.6p                      $ stage 1 out 12.4 um, stage 2 ba 8.8 um
xlead3 s2_out rf_out  coil l=5.8p                       $ out 11.6 um

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
xs1    vdd vss s1_in s1_bx s1_ba s1_ea s1_ca s1_eb s1_bi s1_bb s1_cb s1_out s1_vst vbl1 vbu lna1_core
xlb1   s1_bx  s1_ba   coil l=138p                       $ input match with xcin; leads bx 1.0, ba 4.4 pH
xle1   s1_ea  vss     coil l=32.4p                      $ sets the real part of Zin; lead ea 7.3 pH
xtl1   s1_ca  s1_eb   vss line l=135p c=26f             $ 75 ohm line, Qa's load; leads ca 5.9, eb 3.1 pH
xlbb1  s1_bi  s1_bb   coil l=23.8p                      $ leads bi 6.1, bb 4.4 pH
xld1   s1_cb  s1_vst  coil l=156p                       $ centres the band; leads cb 5.9, vst 1.3 pH

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
* The output match presents about 60 ohm to Qb, so its collector swing stays
* low.
xs2    vdd vss s2_ba s2_ea s2_ca s2_eb s2_bi s2_bb s2_cb s2_out s2_vst vbl2 vbu lna2_core
xle2   s2_ea  vss     coil l=386p                       $ keeps Qa's base-emitter swing small; lead ea 7.3 pH
xtl2   s2_ca  s2_eb   vss line l=151p c=30f             $ 75 ohm line, tuned with the 30 fF arm; leads ca 5.9, eb 3.1 pH
xlbb2  s2_bi  s2_bb   coil l=736p                       $ high source impedance at Qb's base; leads bi 6.6, bb 4.4 pH
xld2   s2_cb  s2_vst  coil l=175p                       $ with xcout, about 60 ohm at Qb's collector; leads cb 5.9, vst 1.3 pH

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
xlo    rf_out vss     coil l=1n                         $ DC path for the output node

.ends lna
