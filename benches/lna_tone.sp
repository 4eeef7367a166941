* ==============================================================================
* lna_tone.sp: LNA one-tone compression at 60 GHz
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Sources through 50 ohm
* ------------------------------------------------------------------------------
* The LNA drives the downconverter with its LO on, which is its load in use.
vdd   vdd 0 {vdd}
vrf   rf_src 0 dc 0 sin(0 0.011247 60e9)
rrf   rf_src rf_in 50
vlo   lo_src 0 dc 0 sin(0 0.63246 54.2e9)
rlo   lo_src lo_in 50
rif   if_out 0 50
xrx   vdd 0 rf_in lo_in if_out rx

* ------------------------------------------------------------------------------
* Transient at -35, -22 and -16 dBm
* ------------------------------------------------------------------------------
* EMF amplitudes are sqrt(8 R P). The window 3 to 8 ns holds whole periods of
* RF and LO alike.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(xrx.lna_out)
let level = 1
foreach emf 0.011247 0.050237 0.10024
  alter @vrf[sin] = [ 0 $emf 60e9 ]
  tran 0.5p 8n 0 0.5p
  wrdata lna_tone_{$&level}.txt v(xrx.lna_out)
  let level = level + 1
end
.endc
.end
