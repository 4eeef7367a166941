sine test current into a known series R and L
* ==============================================================================
* inject_rl.sp: node impedance from an injected current
* ==============================================================================
* 100 ohm and 2 nH give 100 + j72.885 ohm at 5.8 GHz. A 60 GHz tone through
* 1 Mohm stands in for LO leakage, and moves the result by under 0.1 %.
iinj 0   node dc 0 sin(0 20u 5.8e9)
r1   node a    100
l1   a    0    2n
r2   node far  1meg
v2   far  0    dc 0 sin(0 1 60e9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5p 8n 0 0.5p
wrdata inject_rl.txt v(node)
.endc
.end
