* ==============================================================================
* rx_cg.sp: receiver conversion gain at 60 GHz
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Sources through 50 ohm
* ------------------------------------------------------------------------------
* EMF amplitude is sqrt(8 R P): 20 mV for -30 dBm and 632 mV for 0 dBm.
vdd   vdd 0 {vdd}
vrf   rf_src 0 dc 0 sin(0 0.02 60e9)
rrf   rf_src rf_in 50
vlo   lo_src 0 dc 0 sin(0 0.6325 54.2e9)
rlo   lo_src lo_in 50
rif   if_out 0 50
xrx   vdd 0 rf_in lo_in if_out rx

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* 60 and 54.2 GHz repeat every 5 ns (29 IF cycles), so a 5 ns window holds the
* IF tone alone. The gain is read from 13 to 18 ns and checked against 3 to 8 ns,
* with the supply current giving the run's slowest time constant.
.control
set num_threads=1
save v(if_out) i(vdd)
tran 0.5p 18n 0 0.5p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata if_60.txt v(if_out) i(vdd)
.endc
.end
