noise figure of a matched 3 dB pi attenuator
* ==============================================================================
* nf_attenuator.sp: .noise of a known attenuator at two temperatures
* ==============================================================================
* A matched attenuator of loss L at temperature T has F = 1 + (L - 1) T / 290,
* which is 3.00 dB at 290 K and 3.48 dB at 85 C. The load is noiseless, as the
* definition of NF wants.
vs  in  0   dc 0 ac 1
rs  in  a   50
r1  a   0   292.402179640268
r2  a   out 17.61479400596541
r3  out 0   292.402179640268
rl  out 0   50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* attenuator at 290 K
* The source is held at 290 K through dtemp, which ngspice 45 adds to the
* circuit temperature. @rs[temp] reads 0 K until an analysis has run, hence the
* op. The instance temp parameter sets the resistance at that temperature but
* makes noise as if TNOM were added to it (see the last run).
option temp=16.85
op
alter @rs[dtemp] = 16.85 - @rs[temp]
noise v(out) vs lin 5 50e9 70e9
setplot previous
wrdata nf_attenuator_290k.txt inoise_spectrum onoise_spectrum

* attenuator at 85 C
option temp=85
op
alter @rs[dtemp] = 16.85 - @rs[temp]
noise v(out) vs lin 5 50e9 70e9
setplot previous
wrdata nf_attenuator_85c.txt inoise_spectrum

* source left at 85 C
alter @rs[dtemp] = 0
noise v(out) vs lin 5 50e9 70e9
setplot previous
wrdata nf_source_85c.txt inoise_spectrum

* source set by instance temp
alter @rs[temp] = 16.85
noise v(out) vs lin 5 50e9 70e9
setplot previous
wrdata nf_source_temp.txt inoise_spectrum
.endc
.end
