* ==============================================================================
* lna_kick.sp: current kicks into every inner LNA node
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Supply, bias and terminations
* ------------------------------------------------------------------------------
* The downconverter stays as the bias block's other load, and both LNA ports
* see 50 ohm.
vdd   vdd 0 {vdd}
xbias vdd 0 vbl1 vbl2 vbu vbuf iref_mix bias
xdown vdd 0 mix_rf lo_in if_out iref_mix vbuf downconv
rmix  mix_rf 0 50
rlo   lo_in  0 50
rif   if_out 0 50
xlna  vdd 0 rf_in rf_out vbl1 vbl2 vbu lna
rin   rf_in  0 50
rout  rf_out 0 50

* ------------------------------------------------------------------------------
* Kicks
* ------------------------------------------------------------------------------
* 2 mA for 2 ps into one node every 3 ns, in the order that meas.kick is given,
* so each response has 2.5 ns to be measured before the next kick.
ik_s1_ca   0 xlna.s1_ca     pwl(0 0 1000p 0 1000.5p 2m 1002.5p 2m 1003p 0)
ik_s1_eb   0 xlna.s1_eb     pwl(0 0 4000p 0 4000.5p 2m 4002.5p 2m 4003p 0)
ik_s1_bi   0 xlna.s1_bi     pwl(0 0 7000p 0 7000.5p 2m 7002.5p 2m 7003p 0)
ik_s1_bb   0 xlna.s1_bb     pwl(0 0 10000p 0 10000.5p 2m 10002.5p 2m 10003p 0)
ik_s1_cb   0 xlna.s1_cb     pwl(0 0 13000p 0 13000.5p 2m 13002.5p 2m 13003p 0)
ik_s1_vst  0 xlna.s1_vst    pwl(0 0 16000p 0 16000.5p 2m 16002.5p 2m 16003p 0)
ik_s1_nla  0 xlna.xs1.nla   pwl(0 0 19000p 0 19000.5p 2m 19002.5p 2m 19003p 0)
ik_s1_nlb  0 xlna.xs1.nlb   pwl(0 0 22000p 0 22000.5p 2m 22002.5p 2m 22003p 0)
ik_s2_ca   0 xlna.s2_ca     pwl(0 0 25000p 0 25000.5p 2m 25002.5p 2m 25003p 0)
ik_s2_eb   0 xlna.s2_eb     pwl(0 0 28000p 0 28000.5p 2m 28002.5p 2m 28003p 0)
ik_s2_bi   0 xlna.s2_bi     pwl(0 0 31000p 0 31000.5p 2m 31002.5p 2m 31003p 0)
ik_s2_bb   0 xlna.s2_bb     pwl(0 0 34000p 0 34000.5p 2m 34002.5p 2m 34003p 0)
ik_s2_cb   0 xlna.s2_cb     pwl(0 0 37000p 0 37000.5p 2m 37002.5p 2m 37003p 0)
ik_s2_vst  0 xlna.s2_vst    pwl(0 0 40000p 0 40000.5p 2m 40002.5p 2m 40003p 0)
ik_s2_nla  0 xlna.xs2.nla   pwl(0 0 43000p 0 43000.5p 2m 43002.5p 2m 43003p 0)
ik_s2_nlb  0 xlna.xs2.nlb   pwl(0 0 46000p 0 46000.5p 2m 46002.5p 2m 46003p 0)

.control
set num_threads=1
save v(xlna.s1_ca) v(xlna.s1_eb) v(xlna.s1_bi) v(xlna.s1_bb)
save v(xlna.s1_cb) v(xlna.s1_vst) v(xlna.xs1.nla) v(xlna.xs1.nlb) v(xlna.s2_ca)
save v(xlna.s2_eb) v(xlna.s2_bi) v(xlna.s2_bb) v(xlna.s2_cb)
save v(xlna.s2_vst) v(xlna.xs2.nla) v(xlna.xs2.nlb)

* Trapezoidal integration adds no damping of its own, so a slowly growing
* mode is not hidden. The step resolves the 60 GHz ringing.
tran 1p 49000p 0 1p
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize
wrdata lna_kick.txt v(xlna.s1_ca) v(xlna.s1_eb) v(xlna.s1_bi) v(xlna.s1_bb) v(xlna.s1_cb) v(xlna.s1_vst) v(xlna.xs1.nla) v(xlna.xs1.nlb) v(xlna.s2_ca) v(xlna.s2_eb) v(xlna.s2_bi) v(xlna.s2_bb) v(xlna.s2_cb) v(xlna.s2_vst) v(xlna.xs2.nla) v(xlna.xs2.nlb)
.endc
.end
