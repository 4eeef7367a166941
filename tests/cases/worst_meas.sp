measures printed into an ngspice log
* ==============================================================================
* worst_meas.sp: good, repeated and failed measures in one log
* ==============================================================================
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a 0 1k
r2 a b 1k
r3 b 0 3k

.control
set num_threads=1
tran 0.1n 10n
meas tran va max v(a)
meas tran vb max v(b)
let vb = 0.5
print vb
meas tran vgone find v(a) at=50n
meas tran vredo max v(a)
meas tran vredo find v(a) at=50n
echo "vtext = high"
.endc
.end
