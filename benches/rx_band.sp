* ==============================================================================
* rx_band.sp: receiver conversion gain at 57, 60 and 62 GHz
* ==============================================================================
.include ../cells/rx.sp

vdd   vdd 0 {vdd}
vrf   rf_src 0 dc 0 sin(0 0.02 60e9)
rrf   rf_src rf_in 50
vlo   lo_src 0 dc 0 sin(0 0.6325 54.2e9)
rlo   lo_src lo_in 50
rif   if_out 0 50
xrx   vdd 0 rf_in lo_in if_out rx

* ------------------------------------------------------------------------------
* Three transients, IF fixed at 5.8 GHz
* ------------------------------------------------------------------------------
* Each RF and LO pair repeats every 5 ns, so the same windows serve all three.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(if_out) i(vdd)

alter @vrf[sin] = [ 0 0.02 57e9 ]
alter @vlo[sin] = [ 0 0.6325 51.2e9 ]
tran 0.5p 18n 0 0.5p
wrdata if_57.txt v(if_out) i(vdd)

alter @vrf[sin] = [ 0 0.02 60e9 ]
alter @vlo[sin] = [ 0 0.6325 54.2e9 ]
tran 0.5p 18n 0 0.5p
wrdata if_60.txt v(if_out) i(vdd)

alter @vrf[sin] = [ 0 0.02 62e9 ]
alter @vlo[sin] = [ 0 0.6325 56.2e9 ]
tran 0.5p 18n 0 0.5p
wrdata if_62.txt v(if_out) i(vdd)
.endc
.end
