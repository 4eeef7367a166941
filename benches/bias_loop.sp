* ==============================================================================
* bias_loop.sp: loop gain of every bias feedback loop
* ==============================================================================
* The top level repeats cells/rx.sp with bias_loopcut in place of bias, so each
* loop sees its real load: the LNA cores with their decoupling, the IF buffer
* sink with its 2 pF, and the mixer replica.
.include ../cells/lna.sp
.include ../cells/downconv.sp

* ------------------------------------------------------------------------------
* Bias with its loops cut
* ------------------------------------------------------------------------------
* bias_loopcut must follow cells/bias.sp device for device. It differs only in
* the extra ports that split its five loops, which the injection sources below
* join again at DC.
.subckt bias_loopcut vdd vss vbl1 vbl2 vbu vbuf iref_mix core_x base help1 help2 helpf rep_x rep_b

* core
xm1    core_x gate  vdd    vdd sg13_hv_pmos w=26.4u l=1u ng=3 as=6.34p ad=6.34p ps=36.8u pd=36.8u
xm2    gate   gate  vdd    vdd sg13_hv_pmos w=26.4u l=1u ng=3 as=6.34p ad=6.34p ps=36.8u pd=36.8u
xq1    base   base  vss    vss npn13G2 Nx=1
xq2a   gate   base  core_e vss npn13G2 Nx=1
xq2b   gate   base  core_e vss npn13G2 Nx=1
xq2c   gate   base  core_e vss npn13G2 Nx=1
xq2d   gate   base  core_e vss npn13G2 Nx=1
xq2e   gate   base  core_e vss npn13G2 Nx=1
xq2f   gate   base  core_e vss npn13G2 Nx=1
xq2g   gate   base  core_e vss npn13G2 Nx=1
xq2h   gate   base  core_e vss npn13G2 Nx=1
xrcore core_e vss   vss    rppd w=2u    l=4.8u

* start-up
xrsu   start   vss     vss rppd w=0.5u  l=79.4u b=5
xmsu   start_e start   vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsue  start_e base    vss rppd w=0.5u  l=38.2u
xmoff  start   gate    vdd vdd sg13_hv_pmos w=6.4u l=1u ng=1 as=2.18p ad=2.18p ps=13.48u pd=13.48u

* ctat current
xmd    ctat_top gate     vdd    vdd sg13_hv_pmos w=3.2u l=1u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u
xqd2   ctat_top ctat_top ctat_mid vss npn13G2 Nx=1
xqd1   ctat_mid ctat_mid vss    vss npn13G2 Nx=1
xqc    ctat_g   ctat_top ctat_e vss npn13G2 Nx=1
xrctat ctat_e   vss      vss    rppd w=0.5u  l=47u b=1
xmhd   ctat_g   ctat_g   vdd    vdd sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* stage 1 reference, helper cut at help1
xmr1   ref1_c   gate    vdd    vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmh1   ref1_c   ctat_g  vdd    vdd sg13_hv_pmos w=6u  l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcr1   ref1_c   vss            cap_cmim w=27u l=27u
xrh1   vdd      help1_c vss    rppd w=0.5u  l=38.2u
xqh1   help1_c  ref1_c  help1  vss npn13G2 Nx=1
xrl1   vbl1     vss     vss    rppd w=0.5u  l=84.1u b=1
xrb1   vbl1     ref1_b  vss    rppd w=0.5u  l=66.4u b=9
xcb1   vbl1     ref1_b         cap_cmim w=10u l=10u
xrc1   ref1_c   ref1_q  vss    rppd w=0.5u  l=7.6u
xqr1   ref1_q   ref1_b  ref1_e vss npn13G2 Nx=1
xre1   ref1_e   vss     vss    rppd w=1u    l=6.75u

* stage 2 reference, helper cut at help2
xmr2   ref2_c   gate    vdd    vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmh2   ref2_c   ctat_g  vdd    vdd sg13_hv_pmos w=6u  l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcr2   ref2_c   vss            cap_cmim w=27u l=27u
xrh2   vdd      help2_c vss    rppd w=0.5u  l=38.2u
xqh2   help2_c  ref2_c  help2  vss npn13G2 Nx=1
xrl2   vbl2     vss     vss    rppd w=0.5u  l=84.1u b=1
xrb2   vbl2     ref2_b  vss    rppd w=0.5u  l=66.4u b=9
xcb2   vbl2     ref2_b         cap_cmim w=10u l=10u
xrc2   ref2_c   ref2_q  vss    rppd w=0.5u  l=7.6u
xqr2   ref2_q   ref2_b  ref2_e vss npn13G2 Nx=1
xre2   ref2_e   vss     vss    rppd w=1u    l=6.92u

* buffer sink reference, helper cut at helpf
xmf    buf_c    gate    vdd    vdd sg13_hv_pmos w=5u   l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmhf   buf_c    ctat_g  vdd    vdd sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcf    buf_c    vss            cap_cmim w=24u l=24u
xrhf   vdd      helpf_c vss    rppd w=0.5u  l=38.2u
xqhf   helpf_c  buf_c   helpf  vss npn13G2 Nx=1
xrlf   vbuf     vss     vss    rppd w=0.5u  l=86.0u b=1
xrcf   buf_c    buf_q   vss    rppd w=0.5u  l=15.2u
xqf    buf_q    vbuf    buf_e  vss npn13G2 Nx=1
xrf    buf_e    vss     vss    rppd w=1u    l=41.8u

* mixer replica current
xmx    iref_mix gate    vdd    vdd sg13_hv_pmos w=6.4u l=1u ng=1 as=2.18p ad=2.18p ps=13.48u pd=13.48u

* upper base generator, cut between rep_x and rep_b
xrdt   vdd      half    vss    rppd w=0.5u  l=79.4u b=5
xrdb   half     vss     vss    rppd w=0.5u  l=79.4u b=5
xrby   vbu      rep_x   vss    rppd w=0.5u  l=81.0u b=19
xcby   vbu      rep_x          cap_cmim w=10u l=10u
xqy    vdd      rep_b   rep_e  vss npn13G2 Nx=1
xry    rep_e    sense   vss    rppd w=0.5u  l=4.56u
xqs    sense    sink_b  sink_e vss npn13G2 Nx=1
xrs    sink_e   vss     vss    rppd w=0.5u  l=12.92u
xqp1   load     sense   tail1  vss npn13G2 Nx=1
xqp2   drive    half    tail2  vss npn13G2 Nx=1
xrd1   tail1    tail    vss    rppd w=0.5u  l=18.96u
xrd2   tail2    tail    vss    rppd w=0.5u  l=18.96u
xrt    tail     vss     vss    rppd w=0.5u  l=38.2u
xma    load     load    vdd    vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb    drive    load    vdd    vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu    vbu      drive   vdd    vdd sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xrbl   vbu      vss     vss    rppd w=0.5u  l=66.7u b=5
xcm    drive    miller         cap_cmim w=42u l=42u
xrm    miller   vbu     vss    rppd w=0.5u  l=20u

* replica sink reference
xmsp   sink_b   gate    vdd    vdd sg13_hv_pmos w=2.55u l=1u ng=1 as=0.87p ad=0.87p ps=5.78u pd=5.78u
xmsc   sink_b   ctat_g  vdd    vdd sg13_hv_pmos w=1.25u l=1u ng=1 as=0.43p ad=0.43p ps=3.18u pd=3.18u
xqsr   sink_b   sink_b  sinkr_e vss npn13G2 Nx=1
xrsr   sinkr_e  vss     vss    rppd w=0.5u  l=42.4u

* extracted wire loads of the drawn cell, written by make bias-loads
cw_base      base      vss 82.7f
cw_buf_c     buf_c     vss 74.4f
cw_buf_e     buf_e     vss 45.9f
cw_buf_q     buf_q     vss 5.2f
cw_core_e    core_e    vss 31.3f
cw_ctat_e    ctat_e    vss 49.0f
cw_ctat_g    ctat_g    vss 54.0f
cw_ctat_mid  ctat_mid  vss 25.2f
cw_ctat_top  ctat_top  vss 59.4f
cw_drive     drive     vss 63.7f
cw_gate      gate      vss 107.8f
cw_half      half      vss 41.2f
cw_help1_c   help1_c   vss 22.4f
cw_help2_c   help2_c   vss 32.4f
cw_helpf_c   helpf_c   vss 37.3f
cw_iref_mix  iref_mix  vss 20.4f
cw_load      load      vss 16.4f
cw_miller    miller    vss 54.6f
cw_ref1_b    ref1_b    vss 42.2f
cw_ref1_c    ref1_c    vss 63.6f
cw_ref1_e    ref1_e    vss 7.7f
cw_ref1_q    ref1_q    vss 4.1f
cw_ref2_b    ref2_b    vss 50.2f
cw_ref2_c    ref2_c    vss 73.5f
cw_ref2_e    ref2_e    vss 6.4f
cw_ref2_q    ref2_q    vss 5.2f
cw_rep_b     rep_b     vss 47.4f
cw_rep_e     rep_e     vss 4.5f
cw_sense     sense     vss 38.5f
cw_sink_b    sink_b    vss 47.2f
cw_sink_e    sink_e    vss 5.2f
cw_sinkr_e   sinkr_e   vss 40.5f
cw_start     start     vss 32.1f
cw_start_e   start_e   vss 28.4f
cw_tail      tail      vss 34.7f
cw_tail1     tail1     vss 3.2f
cw_tail2     tail2     vss 3.4f
cw_vbl1      vbl1      vss 51.9f
cw_vbl2      vbl2      vss 58.2f
cw_vbu       vbu       vss 57.7f
cw_vbuf      vbuf      vss 49.9f

.ends bias_loopcut

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
rrf    rf_in  0 50
rlo    lo_in  0 50
rif    if_out 0 50
xbias  vdd 0 vbl1 vbl2 vbu vbuf iref_mix core_x base help1 help2 helpf rep_x rep_b bias_loopcut
xlna   vdd 0 rf_in lna_out vbl1 vbl2 vbu lna
xdown  vdd 0 lna_out lo_in if_out iref_mix vbuf downconv

* ------------------------------------------------------------------------------
* Injection
* ------------------------------------------------------------------------------
* Middlebrook's method: a series voltage and a shunt current at each break. Each
* series source has its plus side on the receiving node. The shunt current comes
* from a 1 S transconductance, because altering the AC magnitude of a current
* source in ngspice 45 upsets the next operating point.
vvcore base  core_x dc 0 ac 0
vicore icore 0      dc 0 ac 0
gicore 0     base   icore 0 1
vvvbl1 vbl1  help1  dc 0 ac 0
vivbl1 ivbl1 0      dc 0 ac 0
givbl1 0     vbl1   ivbl1 0 1
vvvbl2 vbl2  help2  dc 0 ac 0
vivbl2 ivbl2 0      dc 0 ac 0
givbl2 0     vbl2   ivbl2 0 1
vvvbuf vbuf  helpf  dc 0 ac 0
vivbuf ivbuf 0      dc 0 ac 0
givbuf 0     vbuf   ivbuf 0 1
vvvbu  rep_b rep_x  dc 0 ac 0
vivbu  ivbu  0      dc 0 ac 0
givbu  0     rep_b  ivbu 0 1

.option itl1=1000 itl6=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The core current shows that the operating point is the running one, not the
* zero-current state of the self-biased core.
op
let icore_ua = @n.xbias.xm2.nsg13_hv_pmos[ids]*1e6
let ilna1_ma = @q.xlna.xs1.xqa.qnpn13g2[ic]*1e3
let ilna2_ma = @q.xlna.xs2.xqa.qnpn13g2[ic]*1e3
print icore_ua ilna1_ma ilna2_ma

* ------------------------------------------------------------------------------
* Two runs per loop
* ------------------------------------------------------------------------------
* T = (tv*ti - 1)/(tv + ti + 2), with tv the voltage return ratio and ti the
* current return ratio, is near +|T| at low frequency for a negative feedback
* loop. The core is a positive feedback loop, so only its largest |T| is
* printed, and it must stay below 1.
alter @vvcore[acmag] = 1
ac dec 20 1k 100g
alter @vvcore[acmag] = 0
alter @vicore[acmag] = 1
ac dec 20 1k 100g
alter @vicore[acmag] = 0
let tv = -ac1.v(core_x)/ac1.v(base)
let ti = ac2.i(vvcore)/(1 - ac2.i(vvcore))
let t = (tv*ti - 1)/(tv + ti + 2)
let core_loop_max = vecmax(mag(t))
print core_loop_max

alter @vvvbl1[acmag] = 1
ac dec 20 1k 100g
alter @vvvbl1[acmag] = 0
alter @vivbl1[acmag] = 1
ac dec 20 1k 100g
alter @vivbl1[acmag] = 0
let tv = -ac3.v(help1)/ac3.v(vbl1)
let ti = ac4.i(vvvbl1)/(1 - ac4.i(vvvbl1))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_vbl1.txt t

alter @vvvbl2[acmag] = 1
ac dec 20 1k 100g
alter @vvvbl2[acmag] = 0
alter @vivbl2[acmag] = 1
ac dec 20 1k 100g
alter @vivbl2[acmag] = 0
let tv = -ac5.v(help2)/ac5.v(vbl2)
let ti = ac6.i(vvvbl2)/(1 - ac6.i(vvvbl2))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_vbl2.txt t

alter @vvvbuf[acmag] = 1
ac dec 20 1k 100g
alter @vvvbuf[acmag] = 0
alter @vivbuf[acmag] = 1
ac dec 20 1k 100g
alter @vivbuf[acmag] = 0
let tv = -ac7.v(helpf)/ac7.v(vbuf)
let ti = ac8.i(vvvbuf)/(1 - ac8.i(vvvbuf))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_vbuf.txt t

alter @vvvbu[acmag] = 1
ac dec 20 1k 100g
alter @vvvbu[acmag] = 0
alter @vivbu[acmag] = 1
ac dec 20 1k 100g
alter @vivbu[acmag] = 0
let tv = -ac9.v(rep_x)/ac9.v(rep_b)
let ti = ac10.i(vvvbu)/(1 - ac10.i(vvvbu))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_vbu.txt t
.endc
.end
