two tones through 50 ohm into a 50 ohm load
* ==============================================================================
* cg_two_tone.sp: IF and RF tones on uneven time steps
* ==============================================================================
* The IF source has 0.2 V peak, so 0.1 V reaches the load (0.1 mW, -10 dBm).
* The pulse on its own node only breaks up the time steps.
vif  a   b   sin(0 0.2 5.8e9 0 0 30)
vrf  b   0   sin(0 0.5 60e9)
rs   a   if_out 50
rl   if_out 0   50

vstep c  0   pulse(0 1 0.1n 13p 29p 0.31n 0.77n)
rc    c  0   1k

* A steady supply current for the settling check
vdd   d  0   1
rd    d  0   1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5p 13n 0 1p
wrdata cg_two_tone.txt v(if_out) i(vdd)
.endc
.end
