* ==============================================================================
* lna2_core.sp: second current-reuse LNA stage
* ==============================================================================
* Stage 1's output capacitor couples into ba. The collector carries no shunt
* resistor, because the output match must take Qb's whole current swing.

.subckt lna2_core vdd vss ba ea ca eb bi bb cb out vst vbl vbu

* ------------------------------------------------------------------------------
* Stage supply
* ------------------------------------------------------------------------------
xrsup  vdd vst     vss rppd     w=20u    l=1.3u     $ 20 ohm, wide for 4 mA
xcsup  vst vss         cap_cmim w=30u    l=30u      $ 1.35 pF, cold end of the load coil

* ------------------------------------------------------------------------------
* Lower device
* ------------------------------------------------------------------------------
xqa    ca  ba  ea  vss     npn13G2  Nx=4                $ same density as stage 1, same mirror
xra1   vbl nla     vss     rppd     w=0.5u   l=3.6u     $ 2 kohm, keeps the helper off the decoupling
xcla   nla vss             cap_cmim w=20u    l=20u      $ 0.6 pF
xra2   nla ba      vss     rppd     w=0.5u   l=3.6u     $ 2 kohm choke
xrca   ca  eb      vss     rppd     w=2u     l=1.78u    $ 264 ohm, de-Qs the interstage tank

* ------------------------------------------------------------------------------
* Upper device
* ------------------------------------------------------------------------------
* xcc is small on purpose. It is the stage's gain trim, so the LNA stays near
* 17 dB and the output stage is not driven into compression first.
xcbyp  eb  vss             cap_cmim w=25u    l=25u      $ 0.94 pF, grounds Qb's emitter at RF
xcc    ca  bi              cap_cmim w=1.41u  l=1.41u    $ 3.0 fF interstage coupling
xqb    cb  bb  eb  vss     npn13G2  Nx=2                $ 1.5 mA per emitter, fT 334 GHz (npn13g2.csv)
xrb1   vbu nlb     vss     rppd     w=0.5u   l=3.6u     $ 2 kohm
xclb   nlb vss             cap_cmim w=20u    l=20u      $ 0.6 pF
xrb2   nlb bb      vss     rppd     w=0.5u   l=3.6u     $ 2 kohm choke
xcout  cb  out             cap_cmim w=4.97u  l=4.97u    $ 37 fF, series arm of the 150 ohm output match

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwba   ba  vss 3f
cwca   ca  vss 4f
cwbb   bb  vss 3f
cwcb   cb  vss 4f

.ends lna2_core
