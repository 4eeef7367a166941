Design review
=============

1. Review of the plan
---------------------

The plan was reviewed before design work by reading and arithmetic on the kit's
model cards. Each finding below names the test or run that covers it and what
that run gave. Runs named here are recorded in ``runs/``. All figures are from
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - Stacked VCE split: vbu from diodes at bias current sits 100 to 140 mV
       low, so Qa gets 1.09 V and Qb 1.37 V at typical.
     - fatal
     - 20 ohm RF-bypassed rppd in each stage feed, vbu from diodes at Qb's
       density fed by a PTAT copy, two or more emitters per device.
     - ``lna_dc`` at five corners and 30 mismatch seeds. Met at every corner: least 1.159 V (ss_hot), largest 1.269 V (ff_cold); under 30 mismatch samples 1.177 to 1.249 V (``runs/review_runs.md``).
   * - 2
     - Conversion gain at ss_hot: fT and fmax fall about 20 %, so the LNA
       loses about 2 dB per common-emitter device.
     - fatal
     - Budget carries an ss_hot column, gain recovered after the LNA.
     - ``rx_cg`` at ss_hot. 9.22 dB at ss_hot against the -3 dB row (``runs/review_runs.md``).
   * - 3
     - Band shift of about 3.5 GHz between the slow and fast corners.
     - serious
     - Wide band at typical, or stagger tuning.
     - ``lna_sp`` at ss_hot and ff_cold. ss_hot: ripple 1.12 dB, S11 at most -17.5 dB. ff_cold: ripple 0.34 dB, S11 at most -11.3 dB.
   * - 4
     - Noise source at the corner temperature reads a true 6.0 dB NF as
       5.3 dB at 85 C.
     - serious
     - Source held at 290 K.
     - ``tests/test_nf.py`` on a matched 3 dB attenuator: 3.000 dB at 290 K
       and 3.481 dB at 85 C (closed form 3.000 and 3.481), recorded in
       ``runs/meas_checks.md``. The bench holds its source with dtemp,
       because the instance temp parameter of ngspice 45 makes the noise
       27 K too hot.
   * - 5
     - A coil with series loss alone has Q = 1.45 at 5.8 GHz and overdamps
       the LNA below 10 GHz.
     - serious
     - Series and parallel loss, Q 15 at 60 GHz and about 10 at 5.8 GHz.
     - ``tests/test_passives.py``: Q = 15.00 at 60 GHz and 9.95 at 5.8 GHz,
       recorded in ``runs/meas_checks.md``. ``lna_mu`` runs from 1 GHz.
   * - 6
     - Beta-helper loop with 1 pF on vbl has about 10 degrees of phase
       margin.
     - serious
     - Decoupling behind 2 kohm of rppd, helper bleed, dominant pole at
       the reference collector; a phase-margin row.
     - ``bias_loop`` at typical. 71.9 deg least at typical, 68.3 deg least over the five corners (ff_hot).
   * - 7
     - signoff does not judge the sign of a figure in dB, so a model that
       reads 2.5 dB low would pass.
     - serious
     - The model bench prints the magnitude of the error.
     - ``tests/test_model.py`` holds the error at 2.5 dB with the model
       2.5 dB high and 2.5 dB low; ``model_cg`` at five corners in
       ``signoff run``; the model-moving fault (``runs/model_fault.md``).
   * - 8
     - One mismatch draw per npn13G2 instance gives about 20 % LNA current
       spread with a single pair and an emitter-resistor mirror.
     - minor
     - Unit-instance core, 2 against 16, area-ratioed mirror.
     - ``lna_bias_mismatch`` over 30 seeds. sigma/mean of 0.1005 over 30 samples at typical with the drawn bias extracted, above the stretch row's 0.1 (``runs/signoff_extracted_table.md``). The row is a stretch row and gates nothing.
   * - 9
     - Core device below the model's 0.65 V VBE range at 85 C.
     - minor
     - At least 70 uA per core side.
     - ``bias_vce`` at five corners and twelve crossings. The first cut's large side (16 unit instances at about 5 uA each) read 0.634 V at ff_hot. The 1:8 core at 88 uA a side reads 0.651 V at least (``runs/bias_range.md``, ``runs/crossed_corners.md``).

2. Review of the LNA change
---------------------------

After the first transistor cut the LNA compressed early, and a 30 pH coil was
tried between stage 1's upper emitter and its bypass. That change was reviewed
by reading and arithmetic against the specification and the changed plan alone,
before it was kept. The table gives each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - The coil (j11.3 ohm at 60 GHz against 1/gm of 8.6 ohm) leaves Qb1's
       emitter ungrounded at RF, against the technique the specification
       names.
     - serious
     - Coil removed. Qa1's voltage gain was cut instead (190 ohm across the
       interstage tank) and stage 1's load resistor raised to 1 kohm.
     - ``rx_p1db`` and ``lna_noise``. Receiver input P1dB -22.9 dBm at typical with the coil removed.
   * - 2
     - NF at ss_hot of 5.73 dB leaves 0.27 dB for extraction and the real
       bias.
     - serious
     - None yet beyond the choice above. The margin stays the tightest
       figure and is carried to the layout work.
     - ``lna_noise`` at ss_hot. 5.52 dB at ss_hot with the real bias, a margin of 0.48 dB on the schematic.
   * - 3
     - mu of 1.048 was found at 3 mA, not at the PTAT current of about
       3.9 mA at ff_hot.
     - serious
     - Judged with the real bias at every corner.
     - ``lna_sp`` at five corners (``lna_mu``). Least mu 1.048 (ff_hot) over the five corners with the real bias.
   * - 4
     - An internal resonance of the coil with the bypass is invisible to
       port mu and to a quiet transient.
     - serious
     - Removed with the coil. The line and bypass still resonate near
       14 GHz, so a kicked transient is proposed as a stability bench.
     - ``lna_kick`` and its project row, at five corners with the drawn
       cells extracted: least 21.6 dB down 2 ns after a kick (section 4,
       finding 3).
   * - 5
     - The section 7 budget no longer matches the measured blocks.
     - minor
     - The budget table keeps the plan's targets. The measured block
       figures are in the README beside them.
     - ``budget/cascade.py`` tests.
   * - 6
     - Stage 2's 213 pH emitter coil drops 2.2 mV and runs Qa2 about 8 %
       under the mirror ratio.
     - minor
     - The reference emitter resistors are sized with the real LNA load.
     - ``lna_dc`` (``ilna_ma``). The mirror references were sized against the real LNA. Stage currents at typical are 3.09 and 3.10 mA.
   * - 7
     - Stage 2's gain rests on a 3 to 4 fF capacitor, about 1.9 dB per fF.
     - minor
     - None yet. A capacitive divider would make the trim robust.
     - Stage gains no longer rest on a few fF (section 4, finding 1):
       1 fF on any core node moves S21 by at most 0.34 dB
       (``runs/lna_cap_sweep.md``).
   * - 8
     - The coil needed extra ports and its route inductance would not be
       extracted.
     - minor
     - Removed with the coil.
     - None needed.

3. Review of the bias change
----------------------------

The first transistor cut changed the bias in two ways: each LNA reference
mixes PTAT and CTAT current, and vbu comes from a divider, a low-current
replica and resistor drops driven by an amplifier with a PMOS output. That
change was reviewed by reading and arithmetic against the specification and
the changed plan alone, after the cut had run. The table gives each finding
and what was found or done. The runs named in the last column are recorded in
``runs/review_runs.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - By the mirror equation, a 40/60 PTAT and CTAT mix should make the stage
       current fall with temperature (3.85 mA at -20 C to 2.41 mA at 85 C),
       against the flat corner figures claimed.
     - serious
     - Set the mix from the mirror equation after fixing finding 2, or feed the
       reference emitter resistor from the core alone.
     - Fixed in the bias change of the second stage: the references take about
       65 % PTAT and 35 % CTAT current, and the cell states the mirror
       equation. Stage current 2.72 to 3.81 mA over the five corners
       (``bias_start``, schematic, ``runs/bias_range.md``).
   * - 2
     - The 300 kohm reference base resistor drops 42 mV against Qa's 18 mV,
       so a residual that scales as 1/beta sets part of the stage current.
     - serious
     - 128 kohm (4 kohm times 32), made together with finding 1.
     - Base resistor set from the mirror equation (345 kohm). With the HBT
       corner moved alone the stage current moves -3.9 % (wcs) and +8.0 %
       (bcs) from 3.19 mA (``bias_vce``, schematic, ``runs/bias_range.md``).
   * - 3
     - A self-biased CTAT branch without start-up would have a second stable
       state near 0.43 mA per stage.
     - serious if self-biased
     - None needed. The CTAT branch is fed from a copy of the core current
       (xmd into a two-diode stack, follower onto 30 kohm), so it is not
       self-biased.
     - ``bias_start`` at five corners and 30 seeds: least stage current
       2.85 mA and 2.29 mA.
   * - 4
     - Devices below the model's 0.65 V VBE: the CTAT follower near 0.57 V
       and the core's large side at 0.634 to 0.645 V at 85 C.
     - serious
     - Fewer, busier units (1 against 8) in the core and one or two emitters
       at 23 uA in the CTAT branch.
     - Fixed: one core unit against eight at 88 uA a side, and the CTAT
       follower at about 15 uA. Least VBE of a conducting device 0.651 V
       (xqp2) over the five corners and the twelve crossed corners
       (``bias_vce``, extracted bias, ``runs/crossed_corners.md``).
   * - 5
     - The least of 30 stage-current samples is 26 % below typical, against
       the 9 % sigma of the plan.
     - minor
     - Larger PMOS reference copies.
     - ``lna_bias_mismatch``: sigma/mean 0.074 of both stages' current, least
       single stage 2.29 mA (``bias_startup_mismatch``).
   * - 6
     - The VCE window has no room for mismatch at 2.6 V (ff_cold plus the
       typical spread gives about 1.303 V).
     - minor
     - A 25 ohm supply feed if the window is missed.
     - 30 seeds at ff_cold and at ss_cold with ``tools/simdeck.py``: 1.238 to
       1.294 V at ff_cold and 1.123 to 1.200 V at ss_cold, inside the window
       by 6 mV and 23 mV.
   * - 7
     - Bias devices with a collector on vdd or a high node may sit above the
       model's 1.6 V VCE limit.
     - serious
     - Collector rppd on the helpers and references, a collector resistor
       below the core's PMOS diode.
     - Confirmed by ``benches/bias_vce.sp`` (run with ``tools/simdeck.py`` at tt, ss_cold, ff_cold and ff_hot):
       the beta helpers reach 1.62 V at tt and 1.78 V at ff_hot, the
       references 1.65 V (ss_cold), the vbuf helper and reference 1.62 and
       1.61 V, the core's large side 1.51 V (ff_cold). The start-up follower
       sits at 1.90 V but is off with its base-emitter reverse biased. Fixed
       with collector rppd on helpers and references: largest VCE of a
       conducting device 1.511 V (core, ff_cold) over the five corners and
       1.459 V over the crossings (``runs/bias_range.md``,
       ``runs/crossed_corners.md``). The start-up pair is exempt, being off
       and saturated by design.
   * - 8
     - The bias draws 0.568 mA at typical against the 0.5 mA of the plan.
     - minor
     - State it. DC power is 20.8 mW against the 40 mW row.
     - ``rx_dc``: 20.8 mW.
   * - 9
     - The vbu replica's sink shares the vbuf reference, so a 10 % change of
       that reference moves the split by about 13 mV.
     - minor
     - A separate copy of the reference for the replica sink.
     - Fixed (xqsr). ``lna_dc`` at five corners: stacked VCE 1.157 to
       1.272 V (``runs/bias_range.md``).

4. Review of the first transistor cut
-------------------------------------

The first cut was read as a design review reads a schematic, with single
bench runs where a claim needed a number, and the plan was changed. The
table gives each finding, what was done, and the run that covers it. Figures
marked extracted come from the drawn cores and bias, the others from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - Stage 2's gain rests on a 3 fF coupling capacitor, and S21 moves about
       2 dB for each fF added.
     - serious
     - Each Qb fed by series coupling of at least 30 fF (45 fF into Qb1,
       30 fF into Qb2), a damped base coil at Qb2 and a 70 ohm output shunt.
       The 1:15 divider was tried and dropped for its noise (failure 31).
     - ``tools/lna_cap_sweep.py``: +1 fF on each of the core nodes moves S21 at
       60 GHz by at most 0.34 dB at tt (``runs/lna_cap_sweep.md``).
       Extracted, S21 at 60 GHz is 13.30 dB at tt and 8.93 dB at ss_hot,
       and its ripple at most 2.09 dB (ss_cold) (``runs/extracted.md``).
   * - 2
     - The mixer switch runs on the kit's default model, without gate
       resistance.
     - serious
     - Six instances of 8 um with four fingers on ``rfmode=1``, LO match set
       for their gate, ``trtol=50`` in the sign-off options.
     - ``down_cg`` -2.28 dB at tt and -2.74 dB at ss_hot
       (``runs/mixer_rfmode.md``); receiver conversion gain 10.72 dB at tt and 5.98 dB at ss_hot, input
       P1dB -22.82 dBm at tt, with the LNA and bias extracted
       (``runs/signoff_extracted_table.md``).
   * - 3
     - ``lna_mu`` sees no mode inside a stage.
     - serious
     - ``lna_kick`` and the project row ``lna_kick_decay`` of at least 20 dB.
     - ``lna_kick`` at five corners with the drawn cells extracted: least
       21.6 dB (ss_cold). A slow drift through Qa1's base feed first held the
       upper emitter at 15 dB (failure 38).
   * - 4
     - NF at ss_hot keeps only 0.48 dB for extraction, which also leaves out
       base and emitter wiring resistance.
     - serious
     - Wiring resistance estimated from the drawn geometry; the coils outside the cores
       retuned for the extracted capacitance.
     - 3 fF on every core node gave 5.999 dB at ss_hot (schematic,
       ``runs/lna_cap_sweep.md``), so the aim of 5.5 dB was missed.
       Extracted, 5.45 dB at ss_hot (``runs/signoff_lna_table.md``), and
       5.76 dB with the drawn wiring in series at the kit's high-resistance
       figures (``runs/wiring.md``).
   * - 5
     - Conversion gain far above need while input P1dB has 1.1 dB of margin.
     - serious
     - Receiver gain cut to the aim of +5 to +10 dB; the stage that
       compresses first found from transients (stage 1's output, Qb1).
     - Extracted: conversion gain 10.72 dB at tt (0.7 dB over the aim) and
       5.98 dB at ss_hot; input P1dB -22.82 dBm at tt, which misses the
       -20 dBm aim (``runs/signoff_extracted_table.md``). Stage 1's output
       compresses first (``runs/lna_third_cut.md``).
   * - 6
     - The line model ties its shunt capacitors to node 0.
     - minor
     - A ground pin on the line, tied to vss at each instance.
     - ``lna_sp`` at tt wrote an identical file before and after
       (``runs/lna_second_cut.md``).
   * - 7
     - The bias holds about 3.8 Mohm of rppd.
     - minor
     - Largest resistors cut, long ones drawn as kit serpentines.
     - 2.99 Mohm after the change (``runs/bias_range.md``); drawn bias area
       90,974 um2 (``signoff run signoff/lna.toml``).
   * - 8
     - The kit's fixed npn13G2 cell has one emitter, Qa four and Qb two.
     - minor
     - The kit's npn13G2 PCell at Nx = 4 and 2, which passes the DRC deck.
     - ``drc`` and ``lvs`` of ``signoff/lna.toml``: zero errors and a match for
       all three drawn cells.

5. Review of the changed plan
-----------------------------

The plan as changed after the first cut went to one more reviewer, who had
only the specification, the plan, the locked rows, the tool notes and the
kit. The table gives each finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - The kicked transient gates nothing.
     - serious
     - Project row ``lna_kick_decay``, at least 20 dB at every corner, and
       tests of its measurement (a ring with Q = 5 at 60 GHz passes, a
       growing tone and a garbled input fail, unequal nodes in both orders).
     - ``tests/test_kick.py``; the row at five corners in ``signoff run``.
   * - 2
     - The model's compression would be the LNA's alone.
     - serious
     - Compression terms in all three modules, fitted from large-signal
       benches.
     - Project row ``model_p1db`` at typical in ``signoff run``: the
       model's input P1dB against ``rx_p1db``, at most 1 dB on the
       magnitude. 0.63 dB in the CI run (``runs/ci_times.md``), and 0.09 to
       0.76 dB at the other corners (``runs/model_records.md``).
   * - 3
     - CI time with the additions.
     - minor
     - Recorded from ``report.json``.
     - ``bash .ci/run`` from a clean clone took 9 min 58 s on 8 cores
       (``runs/ci_times.md``).
   * - 4
     - Two 30 fF divider arms drive Qb 14 dB harder, and the series arm detunes
       Qa2's collector tank.
     - minor
     - No shunt arm (failure 31); the interstage line retuned with the 30 fF
       series arm.
     - ``runs/lna_cap_sweep.md`` and ``lna_sp`` at five corners.
   * - 5
     - VBE of at least 0.65 V cannot hold for every bias device.
     - minor
     - The rule covers conducting devices; the start-up pair is named and
       exempt; the core runs 88 uA a side.
     - ``bias_vce`` at five corners and twelve crossings: least 0.651 V
       (``runs/crossed_corners.md``).
   * - 6
     - The model-moving fault's example moves no printed model figure.
     - minor
     - The model bench also prints the model's own conversion gain.
     - ``make model-fault`` at typical (``runs/model_fault.md``).
   * - 7
     - The RF model's fixed gate resistance per instance makes the split set
       the figure.
     - minor
     - Six instances as the kit's rfnmos cells would draw them.
     - ``down_cg`` with that split (``runs/mixer_rfmode.md``).
   * - 8
     - ``bias_loop_pm`` stays judged on the copy of the bias inside its deck.
     - minor
     - The copy stays tested against the cell.
     - ``tests/test_bias_loop_copy.py`` (the copy's kit devices equal the
       cell's, and the cell holds no ideal element).

6. Review of the model's plan
-----------------------------

The model's plan as it was to be built (modules, fits, command benches,
fault and records) went to one reviewer who had only the specification, that
plan, the plan's model section and the tool notes, and who worked by
arithmetic and small scratch runs on behavioural proxies. Each finding below
was checked against the design and the plan was fixed where it applied.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - Resistive ports cannot hold the complex mismatch between the LNA and
       the mixer. With 0.3 and 0.5 reflections the model would read 1.3 dB
       off.
     - serious
     - The LNA's gain and compression are taken with the transistor
       downconverter as its load, LO on, and the mixer's conversion per volt
       at its port, so the mismatch is inside the measured figures. On the
       LNA before its crossed-corner change the reflections at typical were
       0.07 (LNA output) and 0.13 (pumped mixer input), 0.08 dB of mismatch.
     - ``model_cg`` at five corners in ``signoff run``, 0.18 dB at most in
       the CI run; ``tests/test_model.py`` (model receiver against its own
       equations).
   * - 2
     - The LNA's compression fitted between 50 ohm ports does not follow the
       load it drives, which moves the model's P1dB by more than 1 dB.
     - serious
     - ``lna_tone`` drives the downconverter with its LO on and reads the
       LNA output's fundamental.
     - ``model_p1db`` at typical.
   * - 3
     - No tests of the bench's own arithmetic.
     - serious
     - Known tone power, port impedance with the sign of its reactance,
       band and IF shapes, limiter recovered against an FFT, error and
       ripple in both orders, known parameters recovered by the whole fit,
       missing, garbled and short inputs.
     - ``tests/test_model.py``.
   * - 4
     - A tanh fitted on its instantaneous 1 dB point is 1.9 dB off the
       fundamental's.
     - minor
     - The fit uses the limiter's describing function. The tanh was too
       soft for the LNA (its -0.93 and -3.89 dB points need a sharper knee),
       so the limiter has a fitted sharpness.
     - ``tests/test_model.py`` (describing gain against an FFT, the 1 dB
       point recovered).
   * - 5
     - One conversion figure fixes only the product of the mixer's and the
       buffer's gains.
     - minor
     - The mixer's gain is set from the IF at the buffer's input and the
       buffer's from output over input.
     - ``tests/test_model.py`` (known kc and buffer gain recovered).
   * - 6
     - ``if_flat`` on the model downconverter repeats the multi-tone run it
       was fitted from, and leaves the LNA out.
     - minor
     - ``if_ripple_db`` comes from the model receiver, twelve tones at
       -50 dBm each.
     - ``if_flat`` in ``signoff run``; one transistor run of the same
       stimulus at typical (``runs/model_records.md``).
   * - 7
     - A limiter cannot fit a block that shows no compression, and the fit
       would fail under the model-moving fault.
     - minor
     - The limiter is set 100 times above the largest level when nothing
       compresses.
     - ``tests/test_model.py``; ``make model-fault``.
   * - 8
     - The receiver NF estimate leaves out the noise the mixer converts
       from the image band.
     - minor
     - The image term is counted (LNA and downconverter at 48.4 GHz).
     - ``make nf-estimate`` (``runs/nf_estimate.md``); ``tests/test_estimate.py``.


7. Review of the signed receiver
--------------------------------

The receiver as signed in both configurations was read again as a design
review reads it: its cells, benches, layout, records, extracted netlists and
the waveforms of a clean-clone CI run. Its eleven findings are listed first,
and four findings of the review of the plan that followed it (numbered P4 to
P9) after them. The runs named are recorded in ``runs/``, and the CI run is
the one of ``runs/ci_times.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - Each LNA stage's current passed single Via2 cuts and 0.5 um Metal3
       tracks, 11 to 16 ohm at Qb's collector, Qb's emitter strap and Qa's
       collector, which capacitance-only extraction drops. With them put
       back, NF at tt went from 3.68 to 7.85 dB and Qa1's VCE to 1.088 V at
       ss_hot. The single Via2 cut also carried about ten times its current
       rating.
     - fatal
     - Both cores redrawn with via towers of 100 to 460 cuts a level and
       straps on Metal5 and TopMetal1, every path bounded by the layout
       script's path report (``runs/lna_redraw.md``).
     - The path report of ``make layout``: every path within its bound,
       0.403 ohm at most (Qb's collector), Qa's base 0.237 and emitter
       0.266 ohm against 0.3, and at least 8.6 mA of cut rating against
       3.8 mA at ff_hot. ``make wiring`` (``runs/wiring.md``): every LNA row
       met with the wiring in series, NF 3.88 dB at tt and 5.76 dB at ss_hot with the
       high-resistance figures. The LNA rows at five
       corners in the CI run. ``tests/test_wiring.py`` for the estimate.
   * - 2
     - Qb's bypass returned to ground through four Via3 cuts and a 2 um
       track with no ground plane, which took S21 ripple over 3 dB and S11
       over -8 dB at several corners.
     - serious
     - A Metal1 and Metal2 ground plane in each core, tied to its tap
       frame, with the bypass, the emitter coil's ground and Qa's emitter
       return at one point per stage.
     - The path report (ground point to plane 0.087 ohm, Qb's emitter to
       its bypass 0.322 ohm); the wiring run (ripple 1.87 dB and S11
       -11.79 dB at ss_hot with the wiring); ``lna_s21_flat`` and
       ``lna_s11`` at five corners in the CI run.
   * - 3
     - Stage 1's interstage pins sat 126 um apart on opposite edges for a
       30 pH coil, and stage 2's ``bi`` track was 99.8 um of 0.5 um Metal3.
     - serious
     - Pins at the device terminals on the cell edge, the two ends of each
       coil side by side, leads of at most 15 um, and the leads' inductance
       counted in the lumped coils of ``cells/lna.sp``.
     - The path report's lead column: ``bi`` and ``bb`` 20 um apart in stage 1
       and 19 um in stage 2, the longest lead 14.5 um (Qa's emitter). The
       wiring run puts the leads in series.
   * - 4
     - The receiver was read 3 to 8 ns into a transient while its bias was
       still moving (supply current 8.31 to 7.89 mA over 21 ns), 0.4 dB
       above its settled gain.
     - serious
     - The cause was not the LO. The bias core's start-up clamp rested in
       deep saturation, and in the simulator its base current loaded the
       core in proportion to the number of time steps, with the LNA
       references' 4.4 pF carrying a 20 ns tail. The start-up branch now
       uses two PMOS devices and the references 1.1 pF. Every receiver
       figure is read from 13 to 18 ns and refused unless it agrees within
       0.05 dB with the window at 3 ns, and the windows lie at least twice
       the slowest time constant fitted in the same run apart.
     - ``runs/settling.md`` (cause, runs and figures); ``tests/test_settle.py``
       (a settled tone passes, a 0.5 dB drift with 20 ns fails, adjacent
       agreeing windows do not pass a slow drift, garbled files fail);
       ``rx_cg``, ``rx_band`` and ``rx_p1db`` in the CI run, whose windows
       differ by at most 0.011 dB (-20 dBm in ``rx_p1db``).
   * - 5
     - ``model_cg`` was nearly circular, because the LNA was fitted from a
       receiver bench.
     - serious
     - Each block fitted from benches of that block alone: the LNA from
       ``lna_sp``, ``lna_noise`` and ``lna_tone`` into 50 ohm, the mixer and
       buffer from ``down_levels`` (with its pumped RF input impedance) and
       ``down_if``.
     - ``tests/test_model.py`` (every bench the fit reads holds one signal
       block and never the receiver); ``model_cg`` at five corners in the CI
       run, 0.38 dB at most (ff_cold); the interface record
       (``runs/model_interface.md``).
   * - 6
     - The LNA's NF at the crossing of slow transistors with fast passives
       at 85 C was 5.84 dB extracted and about 6.05 dB with the wiring
       estimate, and no list named it.
     - serious
     - Rerun after the redraw with ``make crossed``, and each miss mended or
       listed in ``signoff/pending``.
     - ``runs/crossed_nf.md`` section 7 (``make crossed``): every row met at
       the twelve crossings on the extracted cores, NF 5.97 dB at worst
       (ss_pfast_hot). With the wiring estimate that crossing reads 6.12 dB,
       and three retunes that met it cost 0.8 to 1.2 dB of input P1dB, so it
       stands in ``signoff/pending`` as ``crossed_nf_wired``.
   * - 7
     - Figures in the documents did not match their runs, one record mixed
       two commits, DRC was called clean although signoff ran no antenna or
       density rules, and the outer-corner figures of the datasheet had no
       record.
     - minor
     - Every figure corrected against its run, outer-corner figures with no
       kept run taken out of the datasheet (``make sheet`` keeps such runs),
       ``runs/extracted.md`` remade for one commit, the operating point of
       the CI run kept in ``runs/ci_lna_dc.md``, no figure called a hand
       estimate, and the DRC rules not run named.
     - The datasheet's run table (section 11), which names the plots as
       drawn on the earlier design.
   * - 8
     - The mixer's gate peak was printed only by ``down_cg``, which no row
       reads.
     - minor
     - A project row on the gate peak at every corner, which comes with the
       drawn mixer.
     - Open, listed in ``signoff/pending``. ``down_cg`` prints the gate peak,
       1.111 V at tt in ``runs/settling.md``, against 1.32 V.
   * - 9
     - ``bias_loop``'s copy of the bias carried 10 to 20 fF of estimated
       loads where the drawn cell has 40 to 80 fF.
     - minor
     - The copy carries every net's extracted capacitance
       (``make bias-loads``).
     - ``bias_loop_pm`` at five corners in the CI run, 68.9 deg least
       (ff_hot).
   * - 10
     - About 105 mV of LO sat at the LNA output, 7.6 dB above the wanted
       signal there.
     - minor
     - Stated in the datasheet, and checked as a cause of finding 4.
     - ``runs/settling.md``: the LO moves the mixer gate by 2.6 mV and
       ``vbu`` by 0.8 mV, together 0.002 dB of gain, so it is not the cause.
   * - 11
     - The LNA current spread was 0.114 against the plan's "about 9 %".
     - minor
     - The plan no longer claims it, and the stretch row stays reported.
     - ``lna_bias_mismatch`` in the CI run, 0.1005, still just above the
       stretch aim of 0.1.
   * - P4
     - Two adjacent 5 ns windows that agree within 0.05 dB pass a drift
       with a 20 ns time constant while the figure reads 0.15 to 0.19 dB
       high.
     - serious
     - The time constant is fitted in the same run, and the windows must
       lie at least twice it apart.
     - ``tests/test_settle.py`` (adjacent agreeing windows of a 20 ns drift
       fail).
   * - P5
     - The CPU budget of CI, with settled reads lengthening every receiver
       transient.
     - serious
     - The bias settles within a few ns, so 18 ns runs suffice;
       ``bias_start`` takes 5 ns steps on its long ramp; the model benches
       were merged into one and fit from shorter block runs.
     - ``runs/ci_times.md``: 235 CPU-minutes and 49 min 28 s of wall time on 8
       cores while other runs shared the machine, so the aims of 180
       CPU-minutes and 30 minutes are missed.
   * - P6
     - ``model_cg``'s 1 dB limit cannot see the 0.41 dB interface effect, and
       the LNA module kept only the real part of Z22.
     - minor
     - The LNA's output and the mixer's pumped input are complex admittances,
       and a record compares the model with real ports against both ports
       at 50 ohm, beside the transistors.
     - ``runs/model_interface.md``: the model predicts +0.05 to +0.12 dB of
       port mismatch where the transistors lose 0.09 to 0.43 dB against
       their block cascade, so most of the interface effect is not in the
       model.
   * - P9
     - The wiring run used typical via figures at ss_hot.
     - minor
     - The kit's high-resistance figures at ss_hot.
     - ``runs/wiring.md``.
