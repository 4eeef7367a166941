* ==============================================================================
* rx_im3.sp: receiver two-tone intermodulation at 60 GHz
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Two RF tones through 50 ohm
* ------------------------------------------------------------------------------
* 60.0 and 60.1 GHz at -30 dBm each (20 mV EMF). Their IFs are 5.8 and
* 5.9 GHz and the third-order products fall at 5.7 and 6.0 GHz, all on a
* 0.1 GHz grid, so the window 3 to 13 ns resolves each.
vdd   vdd    0 {vdd}
vrf1  rf_t1  0      dc 0 sin(0 0.02 60.0e9)
vrf2  rf_src rf_t1  dc 0 sin(0 0.02 60.1e9)
rrf   rf_src rf_in 50
vlo   lo_src 0 dc 0 sin(0 0.63246 54.2e9)
rlo   lo_src lo_in 50
rif   if_out 0 50
xrx   vdd 0 rf_in lo_in if_out rx

.control
set num_threads=1
save v(if_out)
tran 0.5p 13n 0 0.5p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata rx_im3.txt v(if_out)
.endc
.end
