* ==============================================================================
* mixer.sp: single NMOS resistive mixer with replica gate bias
* ==============================================================================
* The coils of the RF, LO and IF networks are placed in downconv.sp. The pin if
* is the switch drain itself, where the IF low-pass coil attaches.

.subckt mixer vss rf lo if iref_mix

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
* Six rfnmos cells of 8 um with 4 fingers of 2 um, inside the kit cell's
* 10 um and 40-finger limits. The RF model adds about 40 ohm of gate resistance
* to each instance, so the split sets the simulated gate resistance (9.9 ohm
* for all six at 54.2 GHz). No DC drain current flows, and the drain rests at
* 0 V through xrdc.
xmsw1  if       gate     vss vss sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u rfmode=1  $ 48 um in all, Ron 14.6 ohm at VGS 1.2 V (699 ohm um, sg13_lv_nmos.csv)
xmsw2  if       gate     vss vss sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u rfmode=1
xmsw3  if       gate     vss vss sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u rfmode=1
xmsw4  if       gate     vss vss sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u rfmode=1
xmsw5  if       gate     vss vss sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u rfmode=1
xmsw6  if       gate     vss vss sg13_lv_nmos w=8u    l=0.13u ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u rfmode=1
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
