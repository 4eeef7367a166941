* ==============================================================================
* lna_dc.sp: stacked LNA operating point from a transient
* ==============================================================================
.include ../cells/rx.sp

vdd   vdd 0 {vdd}
rrf   rf_in 0 50
rlo   lo_in 0 50
rif   if_out 0 50
xrx   vdd 0 rf_in lo_in if_out rx

.control
set num_threads=1
save v(xrx.xlna.s1_ca) v(xrx.xlna.s1_ea) v(xrx.xlna.s1_cb) v(xrx.xlna.s1_eb)
save v(xrx.xlna.s2_ca) v(xrx.xlna.s2_ea) v(xrx.xlna.s2_cb) v(xrx.xlna.s2_eb)
save @q.xrx.xlna.xs1.xqb.qnpn13g2[ic] @q.xrx.xlna.xs2.xqb.qnpn13g2[ic]
tran 1n 2u

* VCE of each stacked device
let vce_a1 = v(xrx.xlna.s1_ca) - v(xrx.xlna.s1_ea)
let vce_b1 = v(xrx.xlna.s1_cb) - v(xrx.xlna.s1_eb)
let vce_a2 = v(xrx.xlna.s2_ca) - v(xrx.xlna.s2_ea)
let vce_b2 = v(xrx.xlna.s2_cb) - v(xrx.xlna.s2_eb)
meas tran vce_a1_v avg vce_a1 from=1.9u to=2u
meas tran vce_b1_v avg vce_b1 from=1.9u to=2u
meas tran vce_a2_v avg vce_a2 from=1.9u to=2u
meas tran vce_b2_v avg vce_b2 from=1.9u to=2u

* Supply current of both stages
let ic_b1 = @q.xrx.xlna.xs1.xqb.qnpn13g2[ic]
let ic_b2 = @q.xrx.xlna.xs2.xqb.qnpn13g2[ic]
meas tran ilna1 avg ic_b1 from=1.9u to=2u
meas tran ilna2 avg ic_b2 from=1.9u to=2u
let ilna_ma = (ilna1 + ilna2)*1e3
print ilna_ma
.endc
.end
