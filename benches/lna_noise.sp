* ==============================================================================
* lna_noise.sp: LNA noise figure at 60 GHz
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
* The load is the next stage's and is left out of the LNA's figure.
vsrc  src 0 dc 0 ac 1
rsrc  src rf_in 50
xlna  vdd 0 rf_in rf_out vbl1 vbl2 vbu lna
rload rf_out 0 50 noisy=0

.control
set num_threads=1

* Source held at 290 K
* The instance temp parameter of ngspice 45 sets the resistance but makes its
* noise TNOM too hot, so dtemp is used. @rsrc[temp] reads 0 K until an operating
* point has run.
op
alter @rsrc[dtemp] = 16.85 - @rsrc[temp]

noise v(rf_out) vsrc lin 11 55e9 65e9
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata lna_noise.txt inoise_spectrum
.endc
.end
