* ==============================================================================
* lna2_core.sp: second current-reuse LNA stage
* ==============================================================================
* The input needs no coupling capacitor, because stage 1's output one serves.

.subckt lna2_core vdd vss bx ba ea ca eb bi bb cb out vst vbl vbu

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
xrca   ca  eb      vss     rppd     w=2u     l=0.86u    $ 147 ohm, de-Qs the interstage tank

* ------------------------------------------------------------------------------
* Upper device
* ------------------------------------------------------------------------------
xcbyp  eb  vss             cap_cmim w=25u    l=25u      $ 0.94 pF, grounds Qb's emitter at RF
xcc    ca  bi              cap_cmim w=9.00u  l=9.00u    $ 121 fF interstage coupling
xqb    cb  bb  eb  vss     npn13G2  Nx=2                $ 1.5 mA per emitter, fT 415 GHz for gain
xrb1   vbu nlb     vss     rppd     w=0.5u   l=3.6u     $ 2 kohm
xclb   nlb vss             cap_cmim w=20u    l=20u      $ 0.6 pF
xrb2   nlb bb      vss     rppd     w=0.5u   l=3.6u     $ 2 kohm choke
xrcb   cb  vst     vss     rppd     w=3u     l=0.68u    $ 82 ohm load, flattens the band
xcout  cb  out             cap_cmim w=11.89u l=11.89u   $ 212 fF, series C of the output match

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwba   ba  vss 3f
cwca   ca  vss 4f
cwbb   bb  vss 3f
cwcb   cb  vss 4f

.ends lna2_core
