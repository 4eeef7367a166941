quality factor of the lumped coil
* ==============================================================================
* coil_q.sp: coil impedance at 5.8 and 60 GHz
* ==============================================================================
.include ../../cells/passives.sp

i1 0 a  dc 0 ac 1
x1 a 0  coil l=100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* ngspice 45 drops the last point of a two-point linear sweep to rounding, so
* the sweep runs on to 114.2 GHz with 60 GHz in the middle.
ac lin 3 5.8e9 114.2e9
wrdata coil_q.txt v(a)
.endc
.end
