* ==============================================================================
* lna2_core.sp: second current-reuse LNA stage
* ==============================================================================
* Stage 1's output capacitor couples into ba.

.subckt lna2_core vdd vss ba ea ca eb bi bb cb out vst vbl vbu

* ------------------------------------------------------------------------------
* Stage supply
* ------------------------------------------------------------------------------
xrsup  vdd vst     vss rppd     w=20u    l=1.3u     $ 20 ohm, wide for 4 mA
xcsup  vst vss         cap_cmim w=51.14u l=17.6u    $ 1.35 pF, cold end of the load coil

* ------------------------------------------------------------------------------
* Lower device
* ------------------------------------------------------------------------------
xqa    ca  ba  ea  vss     npn13G2  Nx=4                $ same density as stage 1, same mirror
xra1   vbl nla     vss     rppd     w=0.5u   l=3.6u     $ 2 kohm, keeps the helper off the decoupling
xcla   nla vss             cap_cmim w=11.5u  l=11.5u    $ 0.2 pF, settles in 0.5 ns
xra2   nla ba      vss     rppd     w=0.5u   l=3.6u     $ 2 kohm choke
xrca   ca  eb      vss     rppd     w=2u     l=3.58u    $ 500 ohm, de-Qs the interstage tank

* ------------------------------------------------------------------------------
* Upper device
* ------------------------------------------------------------------------------
* Qb's emitter sits on the bypass. Its base is fed through a 30 fF arm and a
* 1 nH coil (xlbb2 in lna.sp), a high source impedance that holds Qb's drive
* down for the input P1dB at little noise cost. xrbb damps that coil, because
* without it the base coil and the emitter bypass give S22 above 1 near 38 GHz.
xcbyp  eb  vss             cap_cmim w=23.2u  l=11.5u    $ 0.4 pF, grounds Qb's emitter at RF
xcc    ca  bi              cap_cmim w=4.47u  l=4.47u    $ 30 fF, series arm into Qb's base
xrbb   bi  bb      vss     rppd     w=1u     l=1.27u    $ 400 ohm across the base coil
xqb    cb  bb  eb  vss     npn13G2  Nx=2                $ 1.5 mA per emitter as in stage 1, so vbu centres the split
xrb1   vbu nlb     vss     rppd     w=0.5u   l=3.6u     $ 2 kohm
xclb   nlb vss             cap_cmim w=11.5u  l=11.5u    $ 0.2 pF
xcvb   vbu vss             cap_cmim w=86.3u  l=15.4u    $ 2 pF, holds vbu while the bias loop is slow
xrb2   nlb bb      vss     rppd     w=0.5u   l=3.6u     $ 2 kohm choke
xcout  cb  out             cap_cmim w=7.07u  l=7.07u    $ 75 fF, series arm of the output match
xrout  out vss     vss     rppd     w=5.4u   l=0.81u    $ 52 ohm, takes back the gain that xrca adds in stage 1

.ends lna2_core
