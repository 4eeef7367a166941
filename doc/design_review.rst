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
     - Not run yet: the model is not built (listed in ``signoff/pending``).
   * - 8
     - One mismatch draw per npn13G2 instance gives about 20 % LNA current
       spread with a single pair and an emitter-resistor mirror.
     - minor
     - Unit-instance core, 2 against 16, area-ratioed mirror.
     - ``lna_bias_mismatch`` over 30 seeds. sigma/mean of 0.074 over 30 samples at typical.
   * - 9
     - Core device below the model's 0.65 V VBE range at 85 C.
     - minor
     - At least 70 uA per core side.
     - ``bias_start`` prints the core's VBE. Not met. The large side is 16 unit instances, so each carries about 5 uA of the 79 uA per side, and its VBE reads 0.645 V at ss_hot and 0.634 V at ff_hot (0.708 V at typical), below the model's 0.65 V. Listed in ``signoff/pending``.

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
     - Not run yet: no kicked-transient bench exists (listed in
       ``signoff/pending``).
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
     - Not run yet: a sweep of that capacitor by 1 fF is proposed.
   * - 8
     - The coil needed extra ports and its route inductance would not be
       extracted.
     - minor
     - Removed with the coil.
     - None needed.
