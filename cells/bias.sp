* ==============================================================================
* bias.sp: PTAT core, LNA mirrors and block references
* ==============================================================================

.subckt bias vdd vss vbl1 vbl2 vbu vbuf iref_mix

* ------------------------------------------------------------------------------
* Delta-VBE core
* ------------------------------------------------------------------------------
* The two sides are separate unit devices because the kit draws one mismatch
* sample per instance, and copies made with m would share it. One busy unit
* against eight keeps the large side's VBE near 0.66 V at 85 C, inside
* the model's 0.65 V limit, where sixteen small units fell to 0.63 V.
xm1    base   gate  vdd    vdd sg13_hv_pmos w=26.4u l=1u ng=3 as=6.34p ad=6.34p ps=36.8u pd=36.8u  $ VSG 1.11 V at 88 uA, copies keep their widths
xm2    gate   gate  vdd    vdd sg13_hv_pmos w=26.4u l=1u ng=3 as=6.34p ad=6.34p ps=36.8u pd=36.8u
xq1    base   base  vss    vss npn13G2 Nx=1                        $ 88 uA, VBE 0.79 V
xq2a   gate   base  core_e vss npn13G2 Nx=1                        $ 11 uA each, 8 units against 1
xq2b   gate   base  core_e vss npn13G2 Nx=1
xq2c   gate   base  core_e vss npn13G2 Nx=1
xq2d   gate   base  core_e vss npn13G2 Nx=1
xq2e   gate   base  core_e vss npn13G2 Nx=1
xq2f   gate   base  core_e vss npn13G2 Nx=1
xq2g   gate   base  core_e vss npn13G2 Nx=1
xq2h   gate   base  core_e vss npn13G2 Nx=1
xrcore core_e vss   vss    rppd w=2u    l=4.8u                     $ 660 ohm, 58 mV across it at 88 uA

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* xmsu feeds the base line while the core is off and xrsu holds start low. Once
* the core runs, its copy xmoff lifts start to within 0.1 V of vdd, so xmsu is
* off. xmoff then rests in triode, which is harmless for a MOS. An npn clamp
* pulling start down sat in deep saturation, where the kit's VBIC model drew
* a base current that grew with every time step of a fine transient and
* took the core current 6 % low within 10 ns.
xrsu   start   vss     vss rppd w=0.5u  l=79.4u b=5                $ 247 kohm, 10 uA
xmsu   start_e start   vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ 80 uA into the base line while start is low
xrsue  start_e base    vss rppd w=0.5u  l=38.2u                    $ 20 kohm limits the kick
xmoff  start   gate    vdd vdd sg13_hv_pmos w=6.4u l=1u ng=1 as=2.18p ad=2.18p ps=13.48u pd=13.48u  $ 21 uA if active, so xmsu turns off once the core has a third of its current

* ------------------------------------------------------------------------------
* CTAT current
* ------------------------------------------------------------------------------
* Two stacked diodes less one VBE put a falling VBE across xrctat. Part of each
* reference current comes from here, which flattens the LNA current over
* temperature. Only then does the process spread fit inside 2.5 to 4 mA, because
* Qa's self-heating and emitter resistance already widen it.
xmd    ctat_top gate     vdd    vdd sg13_hv_pmos w=3.2u l=1u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u  $ 11 uA, diodes at 0.66 V at ff_hot
xqd2   ctat_top ctat_top ctat_mid vss npn13G2 Nx=1
xqd1   ctat_mid ctat_mid vss    vss npn13G2 Nx=1
xqc    ctat_g   ctat_top ctat_e vss npn13G2 Nx=1                   $ VBE 0.654 V at ff_hot
xrctat ctat_e   vss      vss    rppd w=0.5u  l=47u b=1              $ 49.3 kohm, 15 uA, keeps xqc above 0.65 V at every crossing
xmhd   ctat_g   ctat_g   vdd    vdd sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u    $ widened with xqc's current, so the copies keep their currents

* ------------------------------------------------------------------------------
* LNA stage 1 reference and beta helper
* ------------------------------------------------------------------------------
* Qa (Nx=4) copies xqr1 (Nx=1) at 63 times its current. xrc1 and xrh1 hold
* both devices below the model's 1.6 V VCE. The base drops cancel when
* Rb = Rfeed * IB(Qa) / IB(xqr1), with Rfeed the 3.98 kohm of Qa's base feed.
* At tt that is 3.98 kohm * 4.94 uA / 57.1 nA = 345 kohm.
xmr1   ref1_c   gate    vdd    vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ 31 uA PTAT
xmh1   ref1_c   ctat_g  vdd    vdd sg13_hv_pmos w=6u  l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 17 uA CTAT
xcr1   ref1_c   vss            cap_cmim w=27u l=27u                $ 1.1 pF, dominant pole, vbl back within 8 ns of a load step
xrh1   vdd      help1_c vss    rppd w=0.5u  l=38.2u                $ 20 kohm, 0.3 V
xqh1   help1_c  ref1_c  vbl1   vss npn13G2 Nx=1                    $ 15 uA, 10 uA bleed plus Qa's base current
xrl1   vbl1     vss     vss    rppd w=0.5u  l=84.1u b=1            $ 88 kohm bleed
xrb1   vbl1     ref1_b  vss    rppd w=0.5u  l=66.4u b=9            $ 345 kohm
xcb1   vbl1     ref1_b         cap_cmim w=10u l=10u                $ 150 fF, bypasses the pole of xrb1
xrc1   ref1_c   ref1_q  vss    rppd w=0.5u  l=7.6u                 $ 4.09 kohm, 0.21 V
xqr1   ref1_q   ref1_b  ref1_e vss npn13G2 Nx=1                    $ 51 uA
xre1   ref1_e   vss     vss    rppd w=1u    l=6.75u                $ 1.83 kohm, Qa at 3.19 mA

* ------------------------------------------------------------------------------
* LNA stage 2 reference and beta helper
* ------------------------------------------------------------------------------
* Stage 2's emitter coil drops 0.7 ohm more than stage 1's, so xre2 is larger.
xmr2   ref2_c   gate    vdd    vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmh2   ref2_c   ctat_g  vdd    vdd sg13_hv_pmos w=6u  l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcr2   ref2_c   vss            cap_cmim w=27u l=27u
xrh2   vdd      help2_c vss    rppd w=0.5u  l=38.2u
xqh2   help2_c  ref2_c  vbl2   vss npn13G2 Nx=1
xrl2   vbl2     vss     vss    rppd w=0.5u  l=84.1u b=1
xrb2   vbl2     ref2_b  vss    rppd w=0.5u  l=66.4u b=9
xcb2   vbl2     ref2_b         cap_cmim w=10u l=10u
xrc2   ref2_c   ref2_q  vss    rppd w=0.5u  l=7.6u
xqr2   ref2_q   ref2_b  ref2_e vss npn13G2 Nx=1
xre2   ref2_e   vss     vss    rppd w=1u    l=6.92u                $ 1.87 kohm, Qa at 3.20 mA

* ------------------------------------------------------------------------------
* IF buffer sink reference
* ------------------------------------------------------------------------------
xmf    buf_c    gate    vdd    vdd sg13_hv_pmos w=5u   l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u    $ 16.5 uA PTAT
xmhf   buf_c    ctat_g  vdd    vdd sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ 7 uA CTAT
xcf    buf_c    vss            cap_cmim w=24u l=24u                $ 0.86 pF, 68 deg with the 2 pF on vbuf
xrhf   vdd      helpf_c vss    rppd w=0.5u  l=38.2u                $ 20 kohm
xqhf   helpf_c  buf_c   vbuf   vss npn13G2 Nx=1
xrlf   vbuf     vss     vss    rppd w=0.5u  l=86.0u b=1            $ 90 kohm bleed, 11 uA
xrcf   buf_c    buf_q   vss    rppd w=0.5u  l=15.2u                $ 8.04 kohm, 0.19 V
xqf    buf_q    vbuf    buf_e  vss npn13G2 Nx=1                    $ 24 uA
xrf    buf_e    vss     vss    rppd w=1u    l=41.8u                $ 10.9 kohm, sink at 1.51 mA

* ------------------------------------------------------------------------------
* Mixer replica current
* ------------------------------------------------------------------------------
xmx    iref_mix gate    vdd    vdd sg13_hv_pmos w=6.4u l=1u ng=1 as=2.18p ad=2.18p ps=13.48u pd=13.48u  $ 21 uA

* ------------------------------------------------------------------------------
* Upper base generator
* ------------------------------------------------------------------------------
* vbu sits only 0.26 V below vdd at ss_cold, so a PMOS drives it. The loop
* holds sense at half the supply, which puts vbu at vdd/2 + VBE(xqy) + the
* drops in xry and xrby. xry adds 92 mV, the difference between Qb's VBE at
* 3 mA and xqy's at 37 uA less half of the stage's 60 mV feed drop. xrby
* carries xqy's base current and drops 39 mV, 1.6 times Qb's base drop in its
* 4 kohm feed, so vbu also rises with the slow corners' emitter resistance in Qb.
* xqy runs at 37 uA so that its base current is large enough for xrby to stay
* at 840 kohm.
xrdt   vdd      half    vss    rppd w=0.5u  l=79.4u b=5            $ 247 kohm, 5 uA
xrdb   half     vss     vss    rppd w=0.5u  l=79.4u b=5
xrby   vbu      rep_b   vss    rppd w=0.5u  l=81.0u b=19           $ 840 kohm
xcby   vbu      rep_b          cap_cmim w=10u l=10u                $ 150 fF, bypasses the pole of xrby
xqy    vdd      rep_b   rep_e  vss npn13G2 Nx=1
xry    rep_e    sense   vss    rppd w=0.5u  l=4.56u                $ 2.51 kohm
xqs    sense    sink_b  sink_e vss npn13G2 Nx=1                    $ 37 uA
xrs    sink_e   vss     vss    rppd w=0.5u  l=12.92u               $ 6.86 kohm, 0.25 V
xqp1   load     sense   tail1  vss npn13G2 Nx=1                    $ 11 uA each side, VBE 0.654 V at ff_lv_hot
xqp2   drive    half    tail2  vss npn13G2 Nx=1
xrd1   tail1    tail    vss    rppd w=0.5u  l=18.96u               $ 10 kohm, cuts the pair's offset
xrd2   tail2    tail    vss    rppd w=0.5u  l=18.96u
xrt    tail     vss     vss    rppd w=0.5u  l=38.2u                $ 20 kohm tail
xma    load     load    vdd    vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb    drive    load    vdd    vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu    vbu      drive   vdd    vdd sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ still in control at 0.26 V VSD
xrbl   vbu      vss     vss    rppd w=0.5u  l=66.7u b=5            $ 210 kohm bleed
xcm    drive    miller         cap_cmim w=42u l=42u                $ 2.6 pF Miller, for the 4 pF that the LNA cores hold on vbu
xrm    miller   vbu     vss    rppd w=0.5u  l=20u                  $ 10.5 kohm zero

* ------------------------------------------------------------------------------
* Replica sink reference
* ------------------------------------------------------------------------------
* xqs has its own 70/30 PTAT and CTAT reference rather than vbuf, so the IF
* buffer's loop and the vbu split are set apart. xqs runs at 2.9 times its
* current.
xmsp   sink_b   gate    vdd    vdd sg13_hv_pmos w=2.55u l=1u ng=1 as=0.87p ad=0.87p ps=5.78u pd=5.78u  $ 8.4 uA PTAT
xmsc   sink_b   ctat_g  vdd    vdd sg13_hv_pmos w=1.25u l=1u ng=1 as=0.43p ad=0.43p ps=3.18u pd=3.18u  $ 3.6 uA CTAT
xqsr   sink_b   sink_b  sinkr_e vss npn13G2 Nx=1                   $ 12.7 uA
xrsr   sinkr_e  vss     vss    rppd w=0.5u  l=42.4u                $ 22.2 kohm, xqs at 36.8 uA

.ends bias
