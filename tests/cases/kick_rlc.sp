kicked parallel RLC with Q = 5 at 60 GHz
* ==============================================================================
* kick_rlc.sp: ring of a known tank after a current kick
* ==============================================================================
* C = 100 fF, L = 70.36 pH and R = 132.6 ohm ring at 60 GHz with Q = 5, so
* the envelope falls with 2RC = 26.5 ps. A growing response is made by a
* negative resistance across a second tank of the same L and C.
i1    0 ring  pwl(0 0 1000p 0 1000.5p 2m 1002.5p 2m 1003p 0)
r1    ring  0  132.63
l1    ring  0  70.36p
c1    ring  0  100f

i2    0 grow  pwl(0 0 4000p 0 4000.5p 2m 4002.5p 2m 4003p 0)
r2    grow  0  -2652.6
l2    grow  0  70.36p
c2    grow  0  100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1p 6600p 0 0.1p
linearize
wrdata kick_rlc.txt v(ring) v(grow)
.endc
.end
