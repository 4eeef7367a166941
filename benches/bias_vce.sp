* bias_vce: VCE and VCB of every npn13G2 in the bias, operating point
.include ../cells/rx.sp
vdd vdd 0 {vdd}
rrf rf_in 0 50
rlo lo_in 0 50
rif if_out 0 50
xrx vdd 0 rf_in lo_in if_out rx
.control
set num_threads=1
op
let vce_xq1a = v(xrx.xbias.base) - 0
let vcb_xq1a = v(xrx.xbias.base) - v(xrx.xbias.base)
let vce_xq1b = v(xrx.xbias.base) - 0
let vcb_xq1b = v(xrx.xbias.base) - v(xrx.xbias.base)
let vce_xq2a = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2a = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2b = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2b = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2c = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2c = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2d = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2d = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2e = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2e = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2f = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2f = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2g = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2g = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2h = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2h = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2i = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2i = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2j = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2j = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2k = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2k = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2l = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2l = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2m = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2m = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2n = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2n = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2o = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2o = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xq2p = v(xrx.xbias.gate) - v(xrx.xbias.core_e)
let vcb_xq2p = v(xrx.xbias.gate) - v(xrx.xbias.base)
let vce_xqsu = v(vdd) - v(xrx.xbias.start_e)
let vcb_xqsu = v(vdd) - v(xrx.xbias.start)
let vce_xqoff = v(xrx.xbias.start) - 0
let vcb_xqoff = v(xrx.xbias.start) - v(xrx.xbias.base)
let vce_xqd2 = v(xrx.xbias.ctat_top) - v(xrx.xbias.ctat_mid)
let vcb_xqd2 = v(xrx.xbias.ctat_top) - v(xrx.xbias.ctat_top)
let vce_xqd1 = v(xrx.xbias.ctat_mid) - 0
let vcb_xqd1 = v(xrx.xbias.ctat_mid) - v(xrx.xbias.ctat_mid)
let vce_xqc = v(xrx.xbias.ctat_g) - v(xrx.xbias.ctat_e)
let vcb_xqc = v(xrx.xbias.ctat_g) - v(xrx.xbias.ctat_top)
let vce_xqh1 = v(vdd) - v(xrx.vbl1)
let vcb_xqh1 = v(vdd) - v(xrx.xbias.ref1_c)
let vce_xqr1 = v(xrx.xbias.ref1_c) - v(xrx.xbias.ref1_e)
let vcb_xqr1 = v(xrx.xbias.ref1_c) - v(xrx.xbias.ref1_b)
let vce_xqh2 = v(vdd) - v(xrx.vbl2)
let vcb_xqh2 = v(vdd) - v(xrx.xbias.ref2_c)
let vce_xqr2 = v(xrx.xbias.ref2_c) - v(xrx.xbias.ref2_e)
let vcb_xqr2 = v(xrx.xbias.ref2_c) - v(xrx.xbias.ref2_b)
let vce_xqhf = v(vdd) - v(xrx.vbuf)
let vcb_xqhf = v(vdd) - v(xrx.xbias.buf_c)
let vce_xqf = v(xrx.xbias.buf_c) - v(xrx.xbias.buf_e)
let vcb_xqf = v(xrx.xbias.buf_c) - v(xrx.vbuf)
let vce_xqy = v(vdd) - v(xrx.xbias.rep_e)
let vcb_xqy = v(vdd) - v(xrx.xbias.rep_b)
let vce_xqs = v(xrx.xbias.sense) - v(xrx.xbias.sink_e)
let vcb_xqs = v(xrx.xbias.sense) - v(xrx.vbuf)
let vce_xqp1 = v(xrx.xbias.load) - v(xrx.xbias.tail1)
let vcb_xqp1 = v(xrx.xbias.load) - v(xrx.xbias.sense)
let vce_xqp2 = v(xrx.xbias.drive) - v(xrx.xbias.tail2)
let vcb_xqp2 = v(xrx.xbias.drive) - v(xrx.xbias.half)
print vce_xq1a vce_xq1b vce_xq2a vce_xq2b vce_xq2c vce_xq2d vce_xq2e vce_xq2f vce_xq2g vce_xq2h vce_xq2i vce_xq2j vce_xq2k vce_xq2l vce_xq2m vce_xq2n vce_xq2o vce_xq2p vce_xqsu vce_xqoff vce_xqd2 vce_xqd1 vce_xqc vce_xqh1 vce_xqr1 vce_xqh2 vce_xqr2 vce_xqhf vce_xqf vce_xqy vce_xqs vce_xqp1 vce_xqp2
print vcb_xq1a vcb_xq1b vcb_xq2a vcb_xq2b vcb_xq2c vcb_xq2d vcb_xq2e vcb_xq2f vcb_xq2g vcb_xq2h vcb_xq2i vcb_xq2j vcb_xq2k vcb_xq2l vcb_xq2m vcb_xq2n vcb_xq2o vcb_xq2p vcb_xqsu vcb_xqoff vcb_xqd2 vcb_xqd1 vcb_xqc vcb_xqh1 vcb_xqr1 vcb_xqh2 vcb_xqr2 vcb_xqhf vcb_xqf vcb_xqy vcb_xqs vcb_xqp1 vcb_xqp2
.endc
.end
