* ==============================================================================
* lna_image.sp: LNA gain and noise at image and signal
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 vbl1 vbl2 vbu vbuf iref_mix bias

* ------------------------------------------------------------------------------
* Source at 290 K, noiseless load
* ------------------------------------------------------------------------------
vsrc  src 0 dc 0 ac 1
rsrc  src rf_in 50
xlna  vdd 0 rf_in rf_out vbl1 vbl2 vbu lna
rload rf_out 0 50 noisy=0

.control
set num_threads=1

* Source held at 290 K
op
alter @rsrc[dtemp] = 16.85 - @rsrc[temp]

* Image (LO less IF) and signal only
* Two linear points land exactly on 48.4 and 60 GHz. The gain comes from the
* ratio of output to input noise, which is |v(rf_out)/vsrc|, so no .ac is run.
noise v(rf_out) vsrc lin 2 48.4e9 60e9
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata lna_image.txt inoise_spectrum onoise_spectrum
.endc
.end
