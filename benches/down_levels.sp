* ==============================================================================
* down_levels.sp: downconverter compression at 60 GHz
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Sources through 50 ohm
* ------------------------------------------------------------------------------
vdd   vdd    0 {vdd}
vrf   rf_src 0 dc 0 sin(0 0.063246 60e9)
rrf   rf_src rf 50
vlo   lo_src 0 dc 0 sin(0 0.63246 54.2e9)
rlo   lo_src lo 50
rif   if_out 0 50

* ------------------------------------------------------------------------------
* Bias and device under test
* ------------------------------------------------------------------------------
xbias vdd 0 vbl1 vbl2 vbu vbuf iref_mix bias
xdown vdd 0 rf lo if_out iref_mix vbuf downconv

* ------------------------------------------------------------------------------
* Transient at each level
* ------------------------------------------------------------------------------
* The buffer's input is saved too, so the mixer's compression and the
* buffer's can be told apart, and the source node gives the RF port's
* current. A level stepped up inside one run read up to 0.08 dB off its own
* run, so each level has its own.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(if_out) v(xdown.buf_in) v(rf) v(rf_src)
let level = 1
foreach emf 0.063246 0.2 0.39905
  alter @vrf[sin] = [ 0 $emf 60e9 ]
  tran 0.5p 8n 0 0.5p
  wrdata down_level_{$&level}.txt v(if_out) v(xdown.buf_in) v(rf) v(rf_src)
  let level = level + 1
end
.endc
.end
