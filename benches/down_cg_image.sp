* ==============================================================================
* down_cg_image.sp: downconverter conversion gain from the 48.4 GHz image
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Sources through 50 ohm
* ------------------------------------------------------------------------------
* EMF amplitude is sqrt(8 R P): 63.2 mV for -20 dBm and 632 mV for 0 dBm.
vdd   vdd    0 {vdd}
vrf   rf_src 0 dc 0 sin(0 0.063246 48.4e9)
rrf   rf_src rf 50
vlo   lo_src 0 dc 0 sin(0 0.63246 54.2e9)
rlo   lo_src lo 50
rif   if_out 0 50

* ------------------------------------------------------------------------------
* Bias and device under test
* ------------------------------------------------------------------------------
* The LNA stays on the bias lines as their load, with both ports terminated.
xbias vdd 0 vbl1 vbl2 vbu vbuf iref_mix bias
xlna  vdd 0 lna_in lna_out vbl1 vbl2 vbu lna
rlnai lna_in  0 50
rlnao lna_out 0 50
xdown vdd 0 rf lo if_out iref_mix vbuf downconv

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* 48.4 and 54.2 GHz repeat every 5 ns (29 IF cycles), so a 5 ns window holds
* the IF tone alone. The gain is read from 13 to 18 ns and checked against 3 to 8 ns.
.control
set num_threads=1
save v(if_out) v(xdown.xmix.gate) i(vdd)
tran 0.5p 18n 0 0.5p

* Gate peak against the thin-oxide rating
meas tran gate_peak_v max v(xdown.xmix.gate) from=3n to=18n

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata if_tran.txt v(if_out) i(vdd)
.endc
.end
