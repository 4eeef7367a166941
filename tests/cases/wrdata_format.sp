wrdata layout of real and complex vectors
* ==============================================================================
* wrdata_format.sp: wrdata tables from a transient and an .ac run
* ==============================================================================
v1 in  0   dc 0 ac 1 sin(0 1 1e9)
r1 in  out 1k
c1 out 0   1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

tran 10p 2n
wrdata wrdata_tran.txt v(in) v(out)

ac lin 5 1e8 1e9
let ratio = v(out) / v(in)
let ratio_named_past_its_field = ratio
wrdata wrdata_ac.txt V(OUT) vm(out) ratio_named_past_its_field ratio v(in) - v(out)
.endc
.end
