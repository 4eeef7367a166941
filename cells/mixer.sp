* ==============================================================================
* mixer.sp: single NMOS resistive mixer with replica gate bias
* ==============================================================================
* The coils of the RF, LO and IF networks are placed in downconv.sp. The pin if
* is the switch drain itself, where the IF low-pass coil attaches.

.subckt mixer vss rf lo if iref_mix

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
* No DC drain current flows. The drain rests at 0 V through xrdc.
xmsw   if       gate     vss vss sg13_lv_nmos w=48u   l=0.13u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u  $ Ron 14.6 ohm at VGS 1.2 V (699 ohm um, sg13_lv_nmos.csv)
xrdc   if       vss      vss     rppd         w=0.5u  l=19.2u                                          $ 10 kohm drain return

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
* The replica shares the switch length, so the gate tracks Vth (0.53 V at tt)
* over process and temperature.
xmrep  iref_mix iref_mix vss vss sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ VGS 0.61 V at 20 uA
xcrep  iref_mix vss              cap_cmim     w=18u   l=18u                                            $ 0.5 pF, shunts LO leaking through xrfeed
xrfeed iref_mix gate     vss     rppd         w=0.5u  l=9.46u                                          $ 5 kohm, 28 uW of LO lost in it

* ------------------------------------------------------------------------------
* LO and RF coupling
* ------------------------------------------------------------------------------
xclo   lo       gate             cap_cmim     w=11.5u l=11.5u                                          $ 200 fF, series C of the LO match
xcrf   if       rf               cap_cmim     w=10.5u l=10.5u                                          $ 165 fF, 166 ohm at the IF

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwd    if       vss      5f
cwg    gate     vss      3f
cwr    rf       vss      3f
cwl    lo       vss      3f

.ends mixer
