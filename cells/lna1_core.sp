* ==============================================================================
* lna1_core.sp: first current-reuse LNA stage
* ==============================================================================
* Coils and the interstage line are placed outside, in lna.sp, because the core
* is drawn and extracted and Magic extracts no inductance.

.subckt lna1_core vdd vss in bx ba ea ca eb bi bb cb out vst vbl vbu

* ------------------------------------------------------------------------------
* Stage supply
* ------------------------------------------------------------------------------
* The 60 mV PTAT drop keeps both VCEs at or below 1.3 V at 2.6 V.
xrsup  vdd vst     vss rppd     w=20u    l=1.3u     $ 20 ohm, wide for 4 mA
xcsup  vst vss         cap_cmim w=51.14u l=17.6u    $ 1.35 pF, cold end of the load coil

* ------------------------------------------------------------------------------
* Lower device
* ------------------------------------------------------------------------------
xcin   in  bx              cap_cmim w=13.27u l=13.27u   $ 264 fF, series C of the input match
xqa    ca  ba  ea  vss     npn13G2  Nx=4                $ 0.75 mA per emitter, NFmin 1.73 dB, Zopt 116+j107 (npn13g2.csv)
xra1   vbl nla     vss     rppd     w=0.5u   l=3.6u     $ 2 kohm, keeps the helper off the decoupling
xcla   nla vss             cap_cmim w=11.5u  l=11.5u    $ 0.2 pF, settles in 0.5 ns
xra2   nla ba      vss     rppd     w=0.5u   l=3.6u     $ 2 kohm choke, 0.1 dB of NF
xrca   ca  eb      vss     rppd     w=1u     l=5.26u    $ 1.42 kohm, light de-Q keeps Qa's gain at slow corners

* ------------------------------------------------------------------------------
* Upper device
* ------------------------------------------------------------------------------
* Qb's emitter sits on the bypass. The 45 fF coupling is a high source
* impedance for Qb, so its drive comes down at less noise than a shunt arm.
xcbyp  eb  vss             cap_cmim w=23.05u l=11.5u    $ 0.4 pF, grounds Qb's emitter at RF
xcc    ca  bi              cap_cmim w=5.48u  l=5.48u    $ 45 fF interstage coupling
xqb    cb  bb  eb  vss     npn13G2  Nx=2                $ 1.5 mA per emitter, fT 334 GHz, fmax 442 GHz (npn13g2.csv)
xrb1   vbu nlb     vss     rppd     w=0.5u   l=3.6u     $ 2 kohm
xclb   nlb vss             cap_cmim w=11.5u  l=11.5u    $ 0.2 pF
xcvb   vbu vss             cap_cmim w=86.3u  l=15.4u    $ 2 pF, holds vbu while the bias loop is slow
xrb2   nlb bb      vss     rppd     w=0.5u   l=3.6u     $ 2 kohm choke
xrcb   cb  vst     vss     rppd     w=2u     l=3.58u    $ 500 ohm, Qb's collector current swing sets the P1dB
xcout  cb  out             cap_cmim w=6.32u  l=6.32u    $ 60 fF, series C into stage 2

.ends lna1_core
