* ==============================================================================
* lna_sp.sp: LNA S-parameters with its bias, 1 to 120 GHz
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The LNA stands alone with its bias, so the model can be fitted from it. The
* downconverter's loads on vbuf and iref_mix moved no figure at typical.
vdd   vdd 0 {vdd}
xbias vdd 0 vbl1 vbl2 vbu vbuf iref_mix bias

* ------------------------------------------------------------------------------
* LNA between two 50 ohm ports
* ------------------------------------------------------------------------------
xlna  vdd 0 rf_in rf_out vbl1 vbl2 vbu lna
vp1   rf_in  0 dc 0 ac 1 portnum 1 z0 50
vp2   rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 120 1e9 120e9
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata lna_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
