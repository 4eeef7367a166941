* ==============================================================================
* lna_tone.sp: LNA one-tone compression at 60 GHz into 50 ohm
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 vbl1 vbl2 vbu vbuf iref_mix bias

* ------------------------------------------------------------------------------
* LNA between 50 ohm source and load
* ------------------------------------------------------------------------------
vrf   rf_src 0 dc 0 sin(0 0.011247 60e9)
rrf   rf_src rf_in 50
xlna  vdd 0 rf_in rf_out vbl1 vbl2 vbu lna
rload rf_out 0 50

* ------------------------------------------------------------------------------
* Transient at -35, -22 and -16 dBm
* ------------------------------------------------------------------------------
* EMF amplitudes are sqrt(8 R P). Each level is read from 5 to 6 ns, the
* middle of the receiver benches' 3 to 8 ns window, because the LNA's gain
* drifts by a few hundredths of a dB over that window. A level stepped up
* inside one run read up to 0.2 dB lower than its own run, so each level
* has its own.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(rf_out)
let level = 1
foreach emf 0.011247 0.050237 0.10024
  alter @vrf[sin] = [ 0 $emf 60e9 ]
  tran 0.5p 6n 0 0.5p
  wrdata lna_tone_{$&level}.txt v(rf_out)
  let level = level + 1
end
.endc
.end
