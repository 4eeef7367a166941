* ==============================================================================
* rx_p1db.sp: receiver input 1 dB compression at 60 GHz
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
* RF power sweep
* ------------------------------------------------------------------------------
* -40, -30, -26, -23 and -20 dBm available, EMF amplitude sqrt(8 R P). The gain
* has fallen about 2 dB at -20 dBm, so the sweep brackets the 1 dB point.
* Near compression the bias takes about 4 ns to settle, so each gain is read
* from 13 to 18 ns and checked against 3 to 8 ns.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(if_out) i(vdd)

alter @vrf[sin] = [ 0 0.006325 60e9 ]
tran 0.5p 18n 0 0.5p
wrdata if_p1.txt v(if_out) i(vdd)

alter @vrf[sin] = [ 0 0.02 60e9 ]
tran 0.5p 18n 0 0.5p
wrdata if_p2.txt v(if_out) i(vdd)

alter @vrf[sin] = [ 0 0.031698 60e9 ]
tran 0.5p 18n 0 0.5p
wrdata if_p3.txt v(if_out) i(vdd)

alter @vrf[sin] = [ 0 0.044774 60e9 ]
tran 0.5p 18n 0 0.5p
wrdata if_p4.txt v(if_out) i(vdd)

alter @vrf[sin] = [ 0 0.063246 60e9 ]
tran 0.5p 18n 0 0.5p
wrdata if_p5.txt v(if_out) i(vdd)
.endc
.end
