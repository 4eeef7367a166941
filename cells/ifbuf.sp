* ==============================================================================
* ifbuf.sp: npn emitter-follower IF buffer into 50 ohm
* ==============================================================================
* The IF low-pass coil ends on in and the output series coil starts at out,
* both placed in downconv.sp.

.subckt ifbuf vdd vss in out vbuf

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* xrstop keeps the follower's input resistance positive. With the capacitive
* emitter load the bare base branch reads about -85 ohm near 15 GHz.
xcif   in    vss          cap_cmim w=7.25u l=7.25u    $ 80 fF, shunt C of the IF low-pass
xcin   in    b1           cap_cmim w=40.8u l=40.8u    $ 2.5 pF coupling, 11 ohm at the IF
xrstop b1    base  vss    rppd     w=2u    l=1.28u    $ 200 ohm base stopper
xrtop  vdd   base  vss    rppd     w=1u    l=38.6u    $ 10 kohm, base at 0.79 vdd
xrbot  base  vss   vss    rppd     w=0.5u  l=77.6u    $ 40 kohm

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
xq1    col   base  emit   vss npn13G2 Nx=2            $ fT 283 GHz, beta 657 at 1.5 mA (npn13g2.csv), fT still rising at 3 mA peak
xrcol  vdd   col   vss    rppd     w=2u    l=1.28u    $ 200 ohm, keeps VCE near 1.1 V at 2.6 V
xccol  col   vss          cap_cmim w=36.5u l=36.5u    $ 2 pF collector bypass

* ------------------------------------------------------------------------------
* Current sink
* ------------------------------------------------------------------------------
xq2    emit  vbuf  sink   vss npn13G2 Nx=2            $ 1.5 mA, mirrors the bias block reference
xrsink sink  vss   vss    rppd     w=2u    l=0.5u     $ 100 ohm
xcbuf  vbuf  vss          cap_cmim w=36.5u l=36.5u    $ 2 pF base decoupling

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* With the series coil in downconv.sp the emitter sees about 200 ohm at 5.8 GHz,
* which sets the output P1dB.
xce    emit  out          cap_cmim w=36.5u l=36.5u    $ 2 pF coupling
xcosh  out   vss          cap_cmim w=11.65u l=11.65u  $ 205 fF, shunt C of the output L match

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwi    in    vss   3f
cwb    base  vss   2f
cwe    emit  vss   4f
cwo    out   vss   3f

.ends ifbuf
