* ==============================================================================
* down_zif.sp: mixer IF source impedance at the buffer input
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Ports through 50 ohm
* ------------------------------------------------------------------------------
* The RF port is terminated without a tone, so the only IF signal is the test
* current below.
vdd   vdd    0 {vdd}
rrf   rf     0 50
vlo   lo_src 0 dc 0 sin(0 0.63246 54.2e9)
rlo   lo_src lo 50
rif   if_out 0 50

* ------------------------------------------------------------------------------
* Bias and device under test
* ------------------------------------------------------------------------------
xbias vdd 0 vbl1 vbl2 vbu vbuf iref_mix bias
xlna  vdd 0 lna_in lna_out vbl1 vbl2 vbu lna
rlnai lna_in  0 50
rlnao lna_out 0 50
xdown vdd 0 rf lo if_out iref_mix vbuf downconv

* ------------------------------------------------------------------------------
* IF test current
* ------------------------------------------------------------------------------
* 20 uA at 5.8 GHz into the buffer input is a probe, not a port. It keeps the
* IF swing there near the swing that RF at -20 dBm gives in down_cg.
iif   0 xdown.buf_in dc 0 sin(0 20u 5.8e9)

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* 5.8 and 54.2 GHz both repeat every 5 ns, so the window 3 to 8 ns holds whole
* periods of each.
.control
set num_threads=1
save v(xdown.buf_in)
tran 0.5p 8n 0 0.5p

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata zif_tran.txt v(xdown.buf_in)
.endc
.end
