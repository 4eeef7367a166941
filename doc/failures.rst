Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
was made. Figures come from schematic runs at typical unless an entry says
otherwise. Unless an entry names a bench, they were made in scratch folders
during design, with decks that are not kept.

1. First LNA cut near oscillation
---------------------------------

The first LNA, with lossless-looking tanks at every collector, had 45 dB of S21
at 60 GHz, S22 above 0 dB at 55 GHz and a least mu of 0.91. The npn13G2 has an
fmax near 500 GHz, so four common-emitter devices give far more gain than the
receiver needs. An rppd now de-Qs each interstage tank (ca to eb, and cb to
vst in stage 1), which flattens the band and holds mu above 1.15.

2. Floating node between the stages
-----------------------------------

Stage 1's output capacitor and stage 2's input capacitor sat in series, so the
node between them had no DC path and the operating point reported a singular
matrix. Stage 2 lost its input capacitor, and stage 1's output capacitor was
sized as the series value of the pair.

3. Noise source at the wrong temperature
----------------------------------------

The first noise bench held its 50 ohm source at 290 K with the resistor's
instance temp parameter. In ngspice 45 that parameter sets the resistance but
makes the noise as if TNOM were added again, so the source ran at 317 K and the
LNA figure read about 0.16 dB high. The bench now sets dtemp after an
operating point, which the attenuator test in tests/cases/nf_attenuator.sp
checks (3.00 dB at 290 K, 3.48 dB at 85 C).

4. LNA compressed at -30 dBm
----------------------------

The second LNA cut had 19.7 dB of gain and loaded stage 2's collector with an
82 ohm rppd for flatness. A transient of the LNA alone at 60 GHz (scratch run,
schematic, ideal bias at 3 mA) showed 1.2 dB of compression already at -30 dBm
and an output that saturated near -5 dBm, because most of Qb's 3 mA swing went
into that resistor. The output resistor was removed, the output match now
raises the load at Qb's collector, and the LNA gain target was cut to about
15 dB so that the receiver's input P1dB holds.

5. Degeneration coil against the technique
------------------------------------------

To lift the LNA's compression a 30 pH coil was tried between stage 1's upper
emitter and its bypass. It raised the LNA's input P1dB by about 3 dB, but at
60 GHz its reactance (11 ohm) exceeds Qb's 1/gm, so the upper emitter was no
longer grounded at RF as the current-reuse technique requires. The review of
that change (doc/design_review.rst, section 2) rejected it. The coil was
removed, and Qa1's voltage gain was cut instead with a 190 ohm rppd across the
interstage tank, while stage 1's load resistor went up to 1 kohm to keep the
gain after Qb1. The receiver's input P1dB is -22.8 dBm at typical
(``signoff sim signoff/bagnar.toml rx_p1db``, schematic).

6. LO starved with the kit's RF mode
------------------------------------

The first mixer cut gave -13.9 dB of downconverter gain with only 0.44 V of
gate swing. With ``rfmode=1`` the kit adds gate resistance to every instance,
so 0 dBm cannot drive one wide switch. The switch first used the default
``rfmode=0``, where the same design read -5.86 dB at typical with
``rfmode=1``. The fixed part is about 40 ohm per instance, so the simulated
resistance follows the split, and entries 25 and 26 give the fix.

7. IF low-pass used only as a block
-----------------------------------

A 1 nH IF coil gave -9.6 dB, because the buffer's input is high-impedance and
a resonant step-up is worth several dB there. The coil became 5.5 nH with a
111 fF shunt capacitor, which peaks the IF response near 6.4 GHz and was
checked for ripple from 4.7 to 6.9 GHz. The coil model has no self-resonance,
so the RF and LO blocking it gives is optimistic.

8. Mixer gate bias drifted above threshold
------------------------------------------

Gain tuning pushed the gate bias to 0.68 V, 140 mV above Vth, because more
conduction angle gains a little. The replica was held at w = 1 um (0.61 V at
20 uA), which costs about 0.25 dB.

9. Negative input resistance of the IF buffer
---------------------------------------------

Cutting the base stopper to 45 ohm gave -0.4 ohm at the buffer's input near
15 GHz, because the capacitive emitter load makes the bare base branch read
-85 ohm. The stopper is 200 ohm, for a margin of at least +48 ohm at every
corner, at a cost of 0.1 dB.

10. IF buffer P1dB with no margin
---------------------------------

A 170 ohm emitter load gave a downconverter input P1dB of -2.97 dBm, because
the follower clips when the load current reaches the 1.5 mA sink. Raising the
load to 199 ohm (2.5 nH series coil, 205 fF shunt) gave -1.71 dBm, with the
downconverter gain going from -2.04 to -2.69 dB.

11. PTAT-only LNA current out of its window
-------------------------------------------

With a PTAT-only reference the stage current spanned 2.14 mA (ss_cold) to
4.40 mA (ff_hot) against a DC stand-in LNA, because the PTAT core, the rppd
corner, Qa's self-heating and its emitter resistance multiply. Each LNA
reference now takes about 40 % PTAT and 60 % CTAT current, and the stage
current spans 2.85 to 3.51 mA over the corners.

12. Beta compensation resistor too small
----------------------------------------

Avalanche at 0.75 V of VCB lowers the reference's base current to 67 nA, so a
150 kohm base resistor matched only half of Qa's base-current drop and the
current spread over corners was 1.49. It was doubled to 300 kohm, which
brought the spread to 1.24.

13. vbu out of an npn follower's reach
--------------------------------------

vbu sits only 0.26 V below vdd at ss_cold, so an npn follower cannot deliver
it. The generator drives vbu from an sg13_hv_pmos output device.

14. First vbu generator latched at vdd
--------------------------------------

A PMOS that sensed the output current went into positive feedback once the
output device entered triode. It was removed, and a resistor in the replica's
base path now tracks Qb's base-current drop.

15. Qb's base drop not tracked
------------------------------

Qb's base current drops 8 to 58 mV in its 4 kohm feed over the corners, which
left split errors up to 27 mV. The replica's base current now passes through a
1.28 Mohm rppd sized 1.7 times the LNA's feed, which also covers Qb's emitter
resistance at the slow corners and leaves 7 mV or less.

16. vbu split drifted with temperature
--------------------------------------

The replica's sink current was PTAT while the LNA current had been flattened,
so the split moved by 15 mV either way over temperature. The sink now takes a
70/30 PTAT and CTAT mix from vbuf.

17. Loop margins lost to large resistors
----------------------------------------

The pole of the 300 kohm reference base resistor cut the beta helpers' phase
margin to 39 deg at ff_cold, and the 1.28 Mohm resistor did the same to the
vbu loop (44 deg). 150 fF across each resistor fixed both, and the dominant
capacitors then shrank to 1.35 pF. The vbuf helper fell to 48 deg because the
IF buffer's 2 pF sits on vbuf, and its own capacitor went up to 1.7 pF.

18. Start-up runs aborted
-------------------------

Start-up transients stopped with "timestep too small" because the HBT
temperature node became NaN whenever a step exceeded its 5 ns thermal time
constant during the ramp (turning self-heating off removed it). bias_start now
starts with uic and limits steps to 2 ns, which makes it the longest bench.

19. Stage 2 under its mirror ratio
----------------------------------

Stage 2's 213 pH emitter coil has 0.7 ohm more resistance than stage 1's, so
stage 2 ran 2.7 % low. Each stage has its own reference emitter resistor.

20. Start-up device drove the gate line
---------------------------------------

The first start-up device pulled the PMOS gate line directly and drove the
core into saturation while it started. It now drives the base line through
20 kohm from a follower.

21. Loop bench faults in ngspice
--------------------------------

``alter`` of a source's AC magnitude inside ``foreach`` mis-parsed, and
altering a current source's AC magnitude upset the next operating point. The
loop runs are unrolled and inject through a 1 S VCCS. The first operating
point at ff_hot needed larger ``itl1`` and ``itl6``.

22. Stage-current spread widened with the reference collector resistors
-----------------------------------------------------------------------

The collector resistors that hold the references below 1.6 V of VCE also
lowered their VCB, and with it the avalanche current that had held the stage
current down at ff_cold (the reference base current there had been -19 nA).
The first cut of the change spanned 2.61 to 4.26 mA over the corners. The
references now take about 65 % PTAT and 35 % CTAT current, which gives 2.72
to 3.81 mA (``bias_start``, schematic). The rest of the spread comes from the
rppd corner and the HBT corner.

23. Start-up transient stopped at ff_hot
----------------------------------------

The 1 us ramp of ``bias_start`` stopped at 0.45 us, as the core turned on,
with a NaN temperature in the IF buffer's sink device. Gear alone,
``maxord=2``, a lower gmin, a tighter abstol and the former larger loop
capacitors all failed the same way. The bench now runs with gear and
``reltol=1e-4``.

24. vbu loop without its bleed
------------------------------

Removing the 210 kohm bleed on vbu left two poles below 1 kHz (phase of
-167 deg at 1 kHz at ff_cold, ``bias_loop``). The bleed stays.

25. RF-model transient stopped at the first step
------------------------------------------------

With the switch on ``rfmode=1`` every transient stopped with "timestep too
small". The RF model's non-quasi-static channel states of a conducting
instance cut the first step to 6e-25 s, where the bias block's self-heated
start-up device no longer converges. One ``rfmode=1`` device beside the bias,
fed from ideal sources, failed the same way at VGS = 0.6 V and passed at 0 V.
``method=gear``, ``chgtol``, ``itl4``, ``abstol``, ``newtrunc`` and ``xmu``
changed nothing, and ``trtol=10`` was fragile. ``trtol=20`` in the sign-off
options makes every transient converge, and it moved ``down_cg``, ``lna_dc``
and ``bias_start`` at typical by less than 0.001 of their figures, because the
benches cap the step. The attempts are in ``runs/mixer_rfmode.md``.

26. Gain lost to the switch's gate resistance
---------------------------------------------

On the RF model the 48 um switch cost 1.2 dB of downconverter gain, through
its gate resistance and LO lost through the gate-drain capacitance into the
drain networks. The switch is now six instances of 8 um with four fingers
each, as the kit's rfnmos cell would draw it (9.9 ohm of gate resistance for
the six at 54.2 GHz), with the gate bias raised to 0.70 V, a 7 nH IF step-up
with 80 fF, and a 50 pH, 300 pH and 120 fF RF feed. ``down_cg`` reads
-2.28 dB at typical (schematic).

27. Peaky IF low-pass
---------------------

7.5 nH with 70 fF gave the most downconverter gain at ss_hot (-2.53 dB) but
2.5 dB of IF ripple at typical. The IF low-pass is 7 nH with 80 fF, with about
2 dB of ripple from 4.7 to 6.9 GHz (scratch sweeps at typical, schematic).

28. RF-model transient failed at the crossed corners
----------------------------------------------------

With ``trtol=20`` the downconverter's transient started at the five locked
corners but stopped at its first step (5 fs) at ten of the twelve crossed
corners, again with the bias block's saturated start-up device named.
Turning that device's self-heating off changed nothing, and ``method=gear``
or a lower ``gmin`` with ``trtol=20`` failed too. ``trtol=50`` starts every
crossing, and it moved ``down_cg`` at tt and ss_hot by at most 0.003 dB, so
the sign-off options carry it (``runs/crossed_corners.md``).

29. Start-up transient stalled at the fast, hot, low-supply crossing
--------------------------------------------------------------------

``bias_start`` on the schematic bias stopped at 0.48 us of the 1 us ramp at
ff, 2.4 V, 85 C with a NaN temperature in the IF buffer's sink, as in entry
23. The short ramp now keeps its steps at 0.5 ns, and both ramps then ran to
the end there with the drawn bias extracted (3.69 mA per stage).

30. Degeneration coils at the upper emitters, tried again
---------------------------------------------------------

The second LNA cut set stage 2's gain with a 200 pH coil between Qb2's
emitter and its bypass, and stage 1's input P1dB with a 100 pH coil at Qb1
(75 and 38 ohm at 60 GHz against Qb's 1/gm of about 8.6 ohm). It met its
figures on the schematic, but like entry 5 it no longer grounds the upper
emitter at RF, which the current-reuse technique requires. Both coils and
their pins were removed in the third cut, where each stage's gain comes from
series coupling into Qb's base, a damped base coil and an output shunt
(``runs/lna_third_cut.md``).

31. Shunt arm at Qb's base is noisy
-----------------------------------

A capacitive divider of 30 and 420 fF at Qb2's base took the LNA's NF at
ss_hot from 5.52 to 6.29 dB, and a 150 fF shunt arm at Qb1's base took it to
12.45 dB, because Qb is then driven from a low source impedance and its base
resistance noise dominates. Both stages are fed by series coupling alone
(45 fF into Qb1, 30 fF into Qb2), which still keeps every node's effect on
S21 below 0.34 dB per fF (``runs/lna_cap_sweep.md``).

32. VCE split broken with a larger upper device
-----------------------------------------------

Qb2 at four emitters ran below the current density that vbu is centred for,
so Qa2 read 1.3035 V at ff_hot and Qb2 1.101 V at ss_hot. Qb2 went back to two
emitters.

33. Kicked transient failed at first
------------------------------------

The first ``lna_kick`` run at tt left the bias feed nodes only 7 to 13 dB
down 2 ns after a kick, and the upper emitters 17 to 21 dB, because 0.6 pF
behind 2 kohm settles through vbu's slow loop. The feeds now carry 0.2 pF,
vbu carries 2 pF in each core, and the upper emitter bypasses 0.4 pF.

34. Larger lower device unstable at low frequency
-------------------------------------------------

Qa1 at six emitters gave S11 above 1 near 3 GHz at ff_cold (mu -1.34). Qa1
stays at four emitters.

35. Undamped base coil oscillates
---------------------------------

A 1 nH coil at Qb2's base with the emitter bypass gave S22 above 1 at 36 to
38 GHz (mu 0.89 at tt). 400 ohm of rppd across the coil damps it, and the
least mu is then 1.16, at 1 GHz.

36. Extracted wiring moved the LNA
----------------------------------

The first drawing of both cores put 7 to 13 fF on each RF node, against the
3 to 4 fF estimated for the schematic. The extracted LNA read 6.58 dB of NF
at ss_hot (5.63 dB on the schematic) and lost 3.5 dB of S21. Two RF tracks
ran side by side (bi and bb put 3.9 fF across stage 2's 1 nH base coil, and
ca ran beside cb). The tracks are now 1 um apart with quiet nets between RF
nets, and the feed resistors sit beside their devices, which gave 6.40 dB.

37. vbu loop margin lost to the LNA's decoupling
------------------------------------------------

The third LNA cut holds 2 pF on vbu in each core, while the bias change had
cut the vbu amplifier's Miller capacitor to 0.66 pF. Together they left the
vbu loop 37 deg of phase margin at ff_hot and ff_cold and 42.8 deg at tt
(``bias_loop``, against the 45 deg row), found when the two branches met.
The Miller capacitor is 2.6 pF, which gives at least 68.4 deg at the five
corners and at the crossed corners (``runs/crossed_corners.md``).

38. Kicked upper emitter held up by the reference loop
------------------------------------------------------

With the changed bias the kick into stage 1's upper emitter fell only 15 dB
in 2 ns at tt (``lna_kick``, against the 20 dB row). The ringing was gone in
0.3 ns, but a slow rise followed. The kick reaches Qa1's base through its
collector-base capacitance and then vbl1, where the beta helper's loop drifts
on its dominant capacitor, which the bias change had cut to 0.66 pF. A 100 pF
test capacitor on vbl1 gave 40 dB, while a stiffer helper (60 uA bleed) or a
larger feed capacitor in the core did not help. The reference collector
capacitors are now 4.4 pF, which gives at least 21.9 dB at tt, ss_hot and
ff_hot with the drawn cells extracted.

39. Extracted stage 2 base coil detuned
---------------------------------------

With the tracks spaced, the extracted LNA still read 6.40 dB of NF at ss_hot
and peaked near 53 GHz. Most of the loss came from about 8 fF of wiring on
Qb2's base, which detunes its 1 nH base coil (stripping those capacitors
alone gave 5.76 dB). The coils outside the cores were retuned for the drawn
cores (``xlb1``, ``xle1``, ``xld1``, ``xlbb2``, ``xld2``) and Qb1's collector
rppd went from 250 to 500 ohm, which gave 5.74 dB at ss_hot on the extracted
cores. NF at ss_hot followed the gain ahead of Qb2 at about 0.25 dB per dB
of S21, and the receiver's input P1dB at tt fell from -21.33 to -22.75 dBm
for it (``runs/lna_extracted_tune.md``).

40. Noise figure missed at a crossed corner
-------------------------------------------

At the crossing of slow transistors with fast passives at 85 C the extracted
LNA read 6.34 dB of NF, against the 6 dB limit that holds at the locked
corners (5.69 dB at ss_hot), and 5.97 dB with fast MOS against slow HBT at
85 C. Against ss_hot, the fast rppd corner took 0.7 dB of S21 through the
tanks' de-Q resistors and the fast MIM corner 1.0 dB through the coupling
capacitors, so stage 2's noise counted for more. Stage 1's interstage rppd
(``xrca``) went from 500 ohm to 1.42 kohm and stage 2's output shunt from 70
to 52 ohm, which gives 5.84 dB at that crossing and 5.38 dB at ss_hot with
S21 at tt unchanged. The input P1dB at tt fell from -22.74 to -23.62 dBm,
because Qb1 is driven harder (LNA noise figure at the crossed corners).

41. Coils alone could not mend the crossed NF
---------------------------------------------

Retuning only the coils outside the cores (``xle1``, ``xlb1``, ``xtl2`` and
``xle2``) brought the extracted LNA's NF at the slow-transistor, fast-passive
crossing to 5.88 dB, but no coil gave more than about 0.23 dB of NF for each
dB of S21 added at tt. The set added 1.8 dB of S21 at tt and took the input P1dB to
-24.51 dBm. The fix was made in the cores instead, as the previous entry describes.

42. More drive into Qb2 compressed the receiver
-----------------------------------------------

Raising stage 2's interstage rppd from 500 to about 730 ohm along with stage
1's, and cutting the output shunt to hold S21 at tt, gave 5.68 dB of NF at
the same crossing but an input P1dB of -24.05 dBm, because Qb2 then
compresses earlier. A larger Qb1 collector rppd in its place gave
-23.97 dBm. Only stage 1's ``xrca`` was raised.

43. Smaller coupling into Qb1 detuned the input
-----------------------------------------------

Cutting the 45 fF coupling into Qb1 to 36 fF, to give back the drive that a
larger ``xrca`` adds, detuned Qa1's tank and the input match with it. The NF
at the same crossing rose from 5.74 to 5.89 dB and S11 at tt from -9.9 to
-8.5 dB. The coupling was left at 45 fF.

44. Model limiter too soft for the LNA
--------------------------------------

The first model compressed each block with a tanh. The LNA between 50 ohm
ports fell 0.93 dB at -22 dBm and 3.89 dB at -16 dBm, which a tanh cannot
follow, because it reaches those two compressions 2.39 times apart in drive
where the LNA reached them 2.0 times apart. Each limiter is now
v / (1 + (v/vsat)^2p)^(1/2p) with the sharpness p fitted beside vsat, which
gave 1.5 for the LNA at tt.

45. Model conversion gain 0.2 dB high from the mixer's port
-----------------------------------------------------------

With the LNA's gain taken into the downconverter and the mixer's conversion
set per volt of the model's own port voltage, the model read 0.22 dB above
the transistors at tt. The pumped mixer input is 42.8 - j9.9 ohm, so from a
50 ohm source its port sees 2 % more voltage than a 42.8 ohm resistor would.
The conversion is now set per volt of the port voltage that the transistors
showed, as the LNA's gain is taken into that port, which gave 0.05 dB at tt.

46. Band fit stuck on a ridge
-----------------------------

The LNA's two resonators were first fitted by a coordinate search from the
best grid point, which stopped at 0.09 dB rms on a band made from known
resonators and returned the wrong Q. The fit now runs a Nelder-Mead simplex
from the eight best grid points and recovers the known band exactly
(``tests/test_model.py``).

47. IF damping for a flatter IF response
----------------------------------------

The model's IF ripple from 4.7 to 6.9 GHz is 3.66 dB at ss_hot, above the
stretch aim of 3 dB, because the IF coil and shunt capacitor peak near 6.1 GHz
and the LNA's gain falls across the RF tones there. A 500 or 800 ohm rppd
across the buffer's input lowered the downconverter's gain from -2.28 to
-9.36 and -7.30 dB at tt and left 2.64 and 2.00 dB of ripple, because the
response then rolls off instead of peaking. It was not kept, and the stretch
row stays missed at ss_hot.

48. Kit PCells colliding in the shared temporary folder
--------------------------------------------------------

A PCell build failed with a missing ``/tmp/via_stack_code_pre.py``. The kit's
PCell library writes and deletes files of fixed names in the temporary
folder, so two layout builds at once break each other. The layout script now
gives its PCell runs their own temporary folder under ``build/gds``.

49. Via cuts off the manufacturing grid
---------------------------------------

DRC reported V1.a to TV1.a with cuts of 0.185 and 0.195 um. The via arrays'
centres were off the 5 nm grid, so snapping each corner changed the cut's
width. The centres are now snapped first.

50. Interstage resistor landing inside the bypass plate
--------------------------------------------------------

LVS found ``bi`` shorted to ``vss`` in ``lna2_core``. The landing of the rppd
between ``bi`` and ``bb`` sat inside the bypass capacitor's bottom plate. It
was moved below the plate and at least 0.9 um from Qb, which also cleared
DRC rules npnG2.d1 and npnG2.d2.

51. Output track across a via stack
-----------------------------------

LVS found ``out`` shorted to ``nlb`` in ``lna2_core``, where the ``nlb``
Metal3 wire crossed the output shunt's via stack. The wire was rerouted.

52. Ground plane over Qa's collector
------------------------------------

After the first redraw the LNA's band fell to 52 GHz and its NF at ss_hot rose
to 6.26 dB. Qa's Metal2 emitter plane lay over its collector pad (7.4 fF from
collector to emitter), and the ground plane sat 0.6 um from the via towers
(21.6 fF on the collector node). Metal2 and the plane were kept off the
collector pad and 2 um back from other nets, and the coils were retuned. A
first attempt that let the plane fill the gap over the pad made the NF worse.

53. Wired deck with an open output
----------------------------------

The first wiring run gave NaN S-parameters, because a removed lead coil was
merged the wrong way round and left ``rf_out`` open. The pin-side node is now
merged into the port.

54. Bias drift from a saturated start-up clamp
----------------------------------------------

The receiver's bias drifted for about 30 ns in every fine transient, with or
without the LO, and the conversion gain read 0.4 dB high early in the run.
The start-up clamp, an npn13G2 held in deep saturation once the core ran, does
not start the transient from its operating point in ngspice's model, and its
base current error loaded the core's base line in proportion to the number of
time steps. The start-up branch was redrawn with two sg13_hv_pmos devices,
and no bias device now rests saturated (``runs/settling.md``).

55. LNA references slow near compression
----------------------------------------

Near compression the LNA shifts its own bias, and the helper loops restored
``vbl`` through the 4.4 pF reference capacitors in 15 to 20 ns, so a settled
read at -20 dBm needed a 48 ns run. The capacitors were cut to 1.1 pF, and the
loops now recover in about 8 ns with at least 68 deg of phase margin.

56. Settled read too early at ff_hot
------------------------------------

With the read window at 8 to 13 ns, ``rx_cg`` at ff_hot failed the settling
check, because the gain settled with a time constant of 4.35 ns and the two
windows were only 5 ns apart. The receiver runs were lengthened to 18 ns and
read from 13 to 18 ns.

57. Compression levels beyond the 1 dB point never settle
---------------------------------------------------------

At -17 and -14 dBm the receiver's gain followed ``vbu``, whose loop recovers
from a base-current step with a tail of over 40 ns, so no run of 60 ns passed
the settling check. Both levels lie beyond the 1 dB point, which -23 and
-20 dBm bracket, so the compression sweep now stops at -20 dBm. Halving the
loop's Miller capacitor still left about 50 ns, so the loop speed stays an
open item.

58. Block levels stepped inside one run
---------------------------------------

Stepping the LNA's and the downconverter's levels inside one transient read
the LNA's top level 0.2 dB low and the downconverter's 0.08 dB off, because
the state moved within the run. Each level now has its own run.

59. Model calibrated on the wrong node
--------------------------------------

The model's first self-calibration matched its gain at its own buffer input,
which sits before the model's IF low-pass, while the transistors' node sits
after the IF coil. The 2.36 times ratio broke the buffer's limiter. The
calibration now matches only the LNA output and the IF output.

60. Port fit with a near-zero inverse inductance
------------------------------------------------

Rounding in the port fit produced a 4 MH coil. A near-zero inverse
inductance is now taken as no coil.

61. Interface probe below the least fitted level
------------------------------------------------

The interface probe stopped at ss_hot, where the mixer's port level fell
below the least ``down_levels`` level. Below that level the least level's
figure is used, because the mixer is linear there.

62. Long start-up ramp with 10 ns steps
---------------------------------------

``bias_start``'s 100 us ramp, run with steps of up to 10 ns to save time,
stopped at ff_cold near 47 us with "timestep too small" in the IF buffer's
sink. With 5 ns steps it passed at the five corners and in the 30 mismatch
samples at typical, and the short ramp's run was ended at 3 us, 1.5 us after
its bias has settled.

63. IF shunt slip not counted as caught
---------------------------------------

In the CI run the IF shunt slip fault read -35.2, -30.1 and -33.8 dB of
conversion gain at tt, ff_cold and ff_hot, against -3 dB, but signoff did not
count the fault as caught. With the 7.9 pF shunt the IF node is still
drifting at the end of the 18 ns run, and at ss_cold and ss_hot the gain's
later windows moved on a line, so ``meas.cg`` refused the read as unsettled.
signoff takes a refused read as no value, not as a failure. The fault stands
in ``signoff/pending``. Reporting an unsettled read as a failing figure of its
own, rather than as no value, would let signoff count it, and is not yet
built.

64. Output shunt pad beside the Metal3 feed in lna2_core
--------------------------------------------------------

The via stack on the top end of lna2_core's output shunt rose to 8.54 um, and
the 0.5 um Metal3 feed from Qb's base choke to the right decoupling runs above
it at 8.75 to 9.25 um, so the two wide lines stood 0.21 um apart over 7.36 um,
against the 0.24 um of rule M3.e. The kit's KLayout deck did not report it:
it checks M1.e, M1.f, Mn.e and Mn.f as a separation between a layer and its
own wide part, and found no pair here. The pad's top is now set from the
feed's position, ``CLEAR`` (0.6 um) below its lower edge, which leaves 9 rows
of 15 cuts a level and the shunt's path at 0.403 ohm.
