* ==============================================================================
* bias.sp: PTAT core, LNA mirrors and block references
* ==============================================================================

.subckt bias vdd vss vbl1 vbl2 vbu vbuf iref_mix

* ------------------------------------------------------------------------------
* Delta-VBE core
* ------------------------------------------------------------------------------
* The two sides are separate unit devices because the kit draws one mismatch
* sample per instance, and copies made with m would share it.
xm1    base   gate  vdd    vdd sg13_hv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u  $ VSG 1.11 V at 79 uA
xm2    gate   gate  vdd    vdd sg13_hv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
xq1a   base   base  vss    vss npn13G2 Nx=1                        $ VBE 0.764 V at 39 uA
xq1b   base   base  vss    vss npn13G2 Nx=1
xq2a   gate   base  core_e vss npn13G2 Nx=1                        $ 16 units against 2, ratio 8
xq2b   gate   base  core_e vss npn13G2 Nx=1
xq2c   gate   base  core_e vss npn13G2 Nx=1
xq2d   gate   base  core_e vss npn13G2 Nx=1
xq2e   gate   base  core_e vss npn13G2 Nx=1
xq2f   gate   base  core_e vss npn13G2 Nx=1
xq2g   gate   base  core_e vss npn13G2 Nx=1
xq2h   gate   base  core_e vss npn13G2 Nx=1
xq2i   gate   base  core_e vss npn13G2 Nx=1
xq2j   gate   base  core_e vss npn13G2 Nx=1
xq2k   gate   base  core_e vss npn13G2 Nx=1
xq2l   gate   base  core_e vss npn13G2 Nx=1
xq2m   gate   base  core_e vss npn13G2 Nx=1
xq2n   gate   base  core_e vss npn13G2 Nx=1
xq2o   gate   base  core_e vss npn13G2 Nx=1
xq2p   gate   base  core_e vss npn13G2 Nx=1
xrcore core_e vss   vss    rppd w=2u    l=5.25u                    $ 717 ohm, 56 mV across it at 79 uA

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* xqsu feeds the base line while the core is off. Once the core runs, xqoff
* saturates and holds start at 15 mV, so xqsu carries 2 pA.
xrsu   vdd     start   vss rppd w=0.5u  l=480u                     $ 250 kohm, 10 uA when on
xqsu   vdd     start   start_e vss npn13G2 Nx=1
xrsue  start_e base    vss rppd w=0.5u  l=38.2u                    $ 20 kohm limits the kick
xqoff  start   base    vss vss npn13G2 Nx=1

* ------------------------------------------------------------------------------
* CTAT current
* ------------------------------------------------------------------------------
* Two stacked diodes less one VBE put a falling VBE across xrctat. Part of each
* reference current comes from here, which flattens the LNA current over
* temperature. Only then does the process spread fit inside 2.5 to 4 mA, because
* Qa's self-heating and emitter resistance already widen it.
xmd    ctat_top gate     vdd    vdd sg13_hv_pmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ 5.5 uA
xqd2   ctat_top ctat_top ctat_mid vss npn13G2 Nx=1
xqd1   ctat_mid ctat_mid vss    vss npn13G2 Nx=1
xqc    ctat_g   ctat_top ctat_e vss npn13G2 Nx=1
xrctat ctat_e   vss      vss    rppd w=0.5u  l=57.4u                $ 30 kohm, 23 uA at 0.67 V
xmhd   ctat_g   ctat_g   vdd    vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* LNA stage 1 reference and beta helper
* ------------------------------------------------------------------------------
* Qa (Nx=4) copies xqr1 (Nx=1) at 32 times its current. xrb1 carries xqr1's
* base current (67 nA, lowered by avalanche at 0.75 V VCB) and drops 18 mV, about
* what Qa's base current drops in its 4 kohm feed, so the ratio holds as beta
* moves over the corners.
xmr1   ref1_c gate    vdd    vdd sg13_hv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ 39 uA PTAT
xmh1   ref1_c ctat_g  vdd    vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u    $ 57 uA CTAT
xcr1   ref1_c vss            cap_cmim w=30u l=30u                  $ 1.35 pF, dominant pole, 76 deg at tt
xqh1   vdd    ref1_c  vbl1   vss npn13G2 Nx=1                      $ 15 uA, 10 uA bleed plus Qa's base current
xrl1   vbl1   vss     vss    rppd w=0.5u  l=169u                   $ 88 kohm bleed
xrb1   vbl1   ref1_b  vss    rppd w=0.5u  l=576u                   $ 300 kohm
xcb1   vbl1   ref1_b         cap_cmim w=10u l=10u                  $ 150 fF, bypasses the pole of xrb1
xqr1   ref1_c ref1_b  ref1_e vss npn13G2 Nx=1                      $ 96.5 uA
xre1   ref1_e vss     vss    rppd w=1u    l=2.68u                  $ 767 ohm, Qa at 3.10 mA

* ------------------------------------------------------------------------------
* LNA stage 2 reference and beta helper
* ------------------------------------------------------------------------------
* Stage 2's emitter coil drops 0.7 ohm more than stage 1's, so xre2 is larger.
xmr2   ref2_c gate    vdd    vdd sg13_hv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmh2   ref2_c ctat_g  vdd    vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcr2   ref2_c vss            cap_cmim w=30u l=30u
xqh2   vdd    ref2_c  vbl2   vss npn13G2 Nx=1
xrl2   vbl2   vss     vss    rppd w=0.5u  l=169u
xrb2   vbl2   ref2_b  vss    rppd w=0.5u  l=576u
xcb2   vbl2   ref2_b         cap_cmim w=10u l=10u
xqr2   ref2_c ref2_b  ref2_e vss npn13G2 Nx=1
xre2   ref2_e vss     vss    rppd w=1u    l=2.77u                  $ 790 ohm, Qa at 3.11 mA

* ------------------------------------------------------------------------------
* IF buffer sink reference
* ------------------------------------------------------------------------------
* vbuf also biases xqs in the vbu generator. The 70/30 split between PTAT and
* CTAT current is set there, where it keeps each stage's two VCEs within 7 mV
* of an even split at every corner.
xmf    buf_c  gate    vdd    vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 33 uA PTAT
xmhf   buf_c  ctat_g  vdd    vdd sg13_hv_pmos w=5u  l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ 14 uA CTAT
xcf    buf_c  vss            cap_cmim w=34u l=34u                  $ 1.7 pF, 72 deg with the 2 pF on vbuf
xqhf   vdd    buf_c   vbuf   vss npn13G2 Nx=1
xrlf   vbuf   vss     vss    rppd w=0.5u  l=172.8u                 $ 90 kohm bleed, 11 uA
xqf    buf_c  vbuf    buf_e  vss npn13G2 Nx=1                      $ 47 uA
xrf    buf_e  vss     vss    rppd w=1u    l=20u                    $ 5.27 kohm, sink at 1.51 mA

* ------------------------------------------------------------------------------
* Mixer replica current
* ------------------------------------------------------------------------------
xmx    iref_mix gate  vdd    vdd sg13_hv_pmos w=6.4u l=1u ng=1 as=2.18p ad=2.18p ps=13.48u pd=13.48u  $ 21 uA

* ------------------------------------------------------------------------------
* Upper base generator
* ------------------------------------------------------------------------------
* vbu sits only 0.26 V below vdd at ss_cold, so a PMOS drives it. The loop
* holds sense at half the supply, which puts vbu at vdd/2 + VBE(xqy) + the
* drops in xry and xrby. xry adds 103 mV, the difference between Qb's VBE at
* 3 mA and xqy's at 25 uA less half of the stage's 60 mV feed drop. xrby
* carries xqy's base current and drops 40 mV, 1.7 times Qb's base drop in its
* 4 kohm feed, so vbu also rises with the slow corners' emitter resistance in Qb.
xrdt   vdd    half    vss    rppd w=0.5u  l=961u                   $ 500 kohm
xrdb   half   vss     vss    rppd w=0.5u  l=961u
xrby   vbu    rep_b   vss    rppd w=0.5u  l=2461u                  $ 1.28 Mohm
xcby   vbu    rep_b          cap_cmim w=10u l=10u                  $ 150 fF, bypasses the pole of xrby
xqy    vdd    rep_b   rep_e  vss npn13G2 Nx=1
xry    rep_e  sense   vss    rppd w=0.5u  l=7.6u                   $ 4.09 kohm
xqs    sense  vbuf    sink_e vss npn13G2 Nx=1                      $ 25 uA
xrs    sink_e vss     vss    rppd w=0.5u  l=20u                    $ 10.5 kohm, 0.26 V
xqp1   load   sense   tail1  vss npn13G2 Nx=1                      $ 8 uA each side
xqp2   drive  half    tail2  vss npn13G2 Nx=1
xrd1   tail1  tail    vss    rppd w=0.5u  l=18.96u                 $ 10 kohm, 80 mV cuts the pair's offset
xrd2   tail2  tail    vss    rppd w=0.5u  l=18.96u
xrt    tail   vss     vss    rppd w=0.5u  l=55u                    $ 28.7 kohm tail
xma    load   load    vdd    vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb    drive  load    vdd    vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu    vbu    drive   vdd    vdd sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ 23 uA, still in control at 0.26 V VSD
xrbl   vbu    vss     vss    rppd w=0.5u  l=404u                   $ 210 kohm bleed
xcm    drive  miller         cap_cmim w=30u l=30u                  $ 1.35 pF Miller, 87 deg at tt
xrm    miller vbu     vss    rppd w=0.5u  l=20u                    $ 10.5 kohm zero

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwgate gate     vss 20f
cwbase base     vss 10f
cwctat ctat_g   vss 10f
cwvbl1 vbl1     vss 10f
cwvbl2 vbl2     vss 10f
cwvbu  vbu      vss 10f
cwvbuf vbuf     vss 10f
cwmix  iref_mix vss 10f

.ends bias
