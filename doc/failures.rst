Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
was made. Figures come from schematic runs at typical unless an entry says
otherwise.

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
