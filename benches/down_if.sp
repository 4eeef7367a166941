* ==============================================================================
* down_if.sp: downconverter IF response, 4.7 to 6.9 GHz
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Twelve RF tones through 50 ohm
* ------------------------------------------------------------------------------
* Each tone is -30 dBm (20 mV EMF). With the LO at 54.2 GHz their IFs are 4.7,
* 4.9 ... 6.9 GHz, all on a 0.1 GHz grid, so a 10 ns window resolves every
* tone. The phases follow k^2 pi / 12 to keep the crest of the sum low.
vdd   vdd    0 {vdd}
vrf1  rf_t1  0      dc 0 sin(0 0.02 58.9e9 0 0 0)
vrf2  rf_t2  rf_t1  dc 0 sin(0 0.02 59.1e9 0 0 15)
vrf3  rf_t3  rf_t2  dc 0 sin(0 0.02 59.3e9 0 0 60)
vrf4  rf_t4  rf_t3  dc 0 sin(0 0.02 59.5e9 0 0 135)
vrf5  rf_t5  rf_t4  dc 0 sin(0 0.02 59.7e9 0 0 240)
vrf6  rf_t6  rf_t5  dc 0 sin(0 0.02 59.9e9 0 0 15)
vrf7  rf_t7  rf_t6  dc 0 sin(0 0.02 60.1e9 0 0 180)
vrf8  rf_t8  rf_t7  dc 0 sin(0 0.02 60.3e9 0 0 15)
vrf9  rf_t9  rf_t8  dc 0 sin(0 0.02 60.5e9 0 0 240)
vrf10 rf_t10 rf_t9  dc 0 sin(0 0.02 60.7e9 0 0 135)
vrf11 rf_t11 rf_t10 dc 0 sin(0 0.02 60.9e9 0 0 60)
vrf12 rf_src rf_t11 dc 0 sin(0 0.02 61.1e9 0 0 15)
rrf   rf_src rf 50
vlo   lo_src 0 dc 0 sin(0 0.63246 54.2e9)
rlo   lo_src lo 50
rif   if_out 0 50

* ------------------------------------------------------------------------------
* Bias and device under test
* ------------------------------------------------------------------------------
xbias vdd 0 vbl1 vbl2 vbu vbuf iref_mix bias
xdown vdd 0 rf lo if_out iref_mix vbuf downconv

.control
set num_threads=1
save v(if_out)
tran 0.5p 13n 0 0.5p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata down_if.txt v(if_out)
.endc
.end
