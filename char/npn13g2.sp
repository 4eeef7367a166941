* ==============================================================================
* npn13g2.sp: biased npn13G2 for Y and noise parameters
* ==============================================================================
* Chokes are 1 H and blocking capacitors 10 pF, because farad-sized blocking
* capacitors spoil the .noise solution by a few tenths of a percent.

vset  set 0   dc 1m

* ------------------------------------------------------------------------------
* Servo
* ------------------------------------------------------------------------------
* IC is forced through the emitter and the collector held vce above it. The
* other copies take their VBE from here, which carries no AC, so all four share
* one bias.
vbs   bs  0   dc 0
xqs   cs  bs  es  0   npn13G2 Nx={emitters}
bes   es  0   i = v(set) - i(vbs)
bcs   cds 0   v = {vce} + v(es)
vcs   cs  cds dc 0

* ------------------------------------------------------------------------------
* Base driven (Y11, Y21)
* ------------------------------------------------------------------------------
bba   bda 0   v = -v(es)
vba   ba  bda dc 0     ac 1
xqa   ca  ba  0   0   npn13G2 Nx={emitters}
vca   ca  0   dc {vce} ac 0

* ------------------------------------------------------------------------------
* Collector driven (Y12, Y22)
* ------------------------------------------------------------------------------
bbb   bdb 0   v = -v(es)
vbb   bb  bdb dc 0     ac 0
xqb   cb  bb  0   0   npn13G2 Nx={emitters}
vcb   cb  0   dc {vce} ac 1

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------
* rsrc, lsrc and csrc are altered for every source impedance. rsrc is held at
* 290 K through dtemp, and the load makes no noise.
vsn   sn  0   dc 0     ac 1
rsrc  sn  s1  50
lsrc  s1  s2  1p
csrc  s2  bn  10p
bbn   bdn 0   v = -v(es)
lbn   bdn bn  1
vcn   cdn 0   dc {vce}
lcn   cdn cn  1
xqn   cn  bn  0   0   npn13G2 Nx={emitters}
cl    cn  out 10p
rl    out 0   50 noisy=0
