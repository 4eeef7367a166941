* ==============================================================================
* rx_dc.sp: receiver idle DC power
* ==============================================================================
.include ../cells/rx.sp

vdd   vdd 0 {vdd}
rrf   rf_in 0 50
rlo   lo_in 0 50
rif   if_out 0 50
xrx   vdd 0 rf_in lo_in if_out rx

.control
set num_threads=1
save v(vdd) i(vdd)
tran 1n 2u
let psup = -v(vdd)*i(vdd)
meas tran pdc avg psup from=1.9u to=2u
let pdc_mw = pdc*1e3
print pdc_mw
.endc
.end
