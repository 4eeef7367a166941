# LNA-to-mixer interface in the model

The behavioural model is fitted at each corner from testbenches that hold one
signal block with the bias (`lna_sp`, `lna_noise` and `lna_tone` for the LNA,
`down_levels` and `down_if` for the mixer and buffer). Its receiver therefore
predicts how the LNA's output admittance (a resistor, capacitor and coil in
parallel, fitted to Z22 from 57 to 62 GHz and exact at 60 GHz) meets the
mixer's pumped RF input admittance (exact at 60 GHz, read from the RF port's
voltage and current in `down_levels` at -20 dBm). This record shows how much
of the transistors' interface effect the model predicts.

## 1. Conversion gain at the five corners

The figures below come from the `model` bench, run as

    signoff sim signoff/bagnar.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1 --out build/sim/model

on commit 13a5cce, with the LNA cores and the bias extracted (capacitance
only) and the mixer and IF buffer schematic. All gains are at 60 GHz and RF
-30 dBm, in dB. The transistors' gain is `rx_cg`. The model's gain is the
same deck on the fitted model, and the model with its ports at 50 ohm is the
same model with the LNA's output and the mixer's input set to 50 ohm and
their gains rescaled so that each block keeps its gain into and from 50 ohm.
The S21 cascade adds the LNA's S21 to the downconverter's gain from 50 ohm at
-20 dBm (`down_levels`), and the tone cascade takes the LNA's gain from its
one-tone transient at -35 dBm into 50 ohm instead of S21.

| Corner | Transistors | Model | Error | Model, ports at 50 ohm | S21 cascade | Tone cascade |
|---|---|---|---|---|---|---|
| tt | 10.96 | 11.24 | 0.28 | 11.13 | 11.37 | 11.17 |
| ss_cold | 9.39 | 9.64 | 0.24 | 9.54 | 9.75 | 9.56 |
| ss_hot | 5.64 | 5.83 | 0.19 | 5.72 | 5.91 | 5.72 |
| ff_cold | 15.25 | 15.58 | 0.33 | 15.53 | 15.90 | 15.68 |
| ff_hot | 11.47 | 11.78 | 0.31 | 11.68 | 11.92 | 11.73 |

The interface effect is the receiver's gain less the cascade of its blocks,
as given below in dB.

| Corner | Transistors less S21 cascade | Transistors less tone cascade | Model less its ports at 50 ohm |
|---|---|---|---|
| tt | -0.41 | -0.22 | +0.12 |
| ss_cold | -0.36 | -0.16 | +0.10 |
| ss_hot | -0.27 | -0.09 | +0.11 |
| ff_cold | -0.65 | -0.43 | +0.05 |
| ff_hot | -0.45 | -0.26 | +0.10 |

About 0.19 dB of the 0.41 dB at typical is not an interface effect. The
LNA's gain from its own transient at the benches' 0.5 ps step reads 0.18 to
0.22 dB below S21 at the five corners (13.46 against 13.65 dB at typical).
The difference shrinks with the step (section 3), so it belongs to the
integration, which `rx_cg` shares. The model takes the LNA's gain from
`lna_tone` for that reason. Its own transients lose about 0.08 dB at 60 GHz
in the same way, so its gains are then set from its own runs of `lna_tone`
and `down_levels`.

The tone cascade takes the downconverter at -20 dBm, while in the receiver
it sees -30 dBm plus the LNA's gain, so part of each difference is the
downconverter's own compression, which the model holds. Its receiver with
ports at 50 ohm lies 0.01 to 0.15 dB under the tone cascade, most at
ff_cold.

The model predicts a small gain from the mismatch of the two ports (+0.05 to
+0.12 dB), because the LNA's 37 + j3 ohm and the mixer's 43 - j10 ohm at
typical deliver more voltage into each other than each does with 50 ohm. The
transistors lose 0.09 to 0.43 dB against their tone cascade instead. Of the
0.41 dB at typical, the model therefore takes in the integration's 0.19 dB
through its fitted gains and predicts the mismatch of +0.12 dB, but not the
losses in place of section 2 (0.28 dB at typical), and its error of 0.19 to
0.33 dB over the corners is about those losses and the predicted mismatch
together.

## 2. Where the transistors lose it

`python3 tools/model_interface.py build/sim/model/spec/model/CORNER` reruns
`rx_cg` at each corner with a 0 V source between the LNA and the
downconverter (the receiver's own three blocks, placed as `cells/rx.sp`
places them), reads the LNA's output voltage and current there, and compares
them with the block benches of the same corner. It also runs the LNA alone
with RF -30 dBm and, behind its 50 ohm load, the LO amplitude found at its
output. The table was made by the tool of commit eb28bd3 (ss_cold and ff_hot
by that of commit a0a7f28, which differs only for a port level below the
least level of `down_levels`), on the run folders of section 1.

The figures in the table below are in dB unless a unit is given. The LNA's
source in place is the Thevenin voltage behind Z22 (port voltage plus Z22
times port current) against the one that `lna_tone` gives. The mixer's IF per
volt in place is the buffer input at 5.8 GHz per volt at the RF port, against
`down_levels` at the same port level (the least level's figure below it). The
mixer's input in place and from 50 ohm are its pumped impedance at 60 GHz in
the receiver and in `down_levels` at -20 dBm.

| Corner | Transistors less tone cascade | Model less ports at 50 ohm | LNA source in place | Mixer IF per volt in place | Mixer input in place (ohm) | Mixer input from 50 ohm (ohm) | LO at LNA output | LNA alone with that LO |
|---|---|---|---|---|---|---|---|---|
| tt | -0.22 | +0.12 | -0.19 | -0.09 | 42.4 - j9.9 | 43.0 - j10.0 | 105 mV | -0.04 |
| ss_cold | -0.16 | +0.10 | -0.18 | -0.02 | 42.4 - j6.6 | 43.3 - j6.4 | 110 mV | -0.07 |
| ss_hot | -0.09 | +0.11 | -0.11 | -0.06 | 42.0 - j5.7 | 42.7 - j5.4 | 108 mV | -0.04 |
| ff_cold | -0.43 | +0.05 | -0.25 | -0.11 | 44.7 - j14.2 | 45.4 - j15.0 | 102 mV | -0.04 |
| ff_hot | -0.26 | +0.10 | -0.16 | -0.14 | 43.7 - j12.2 | 44.1 - j12.5 | 99 mV | -0.03 |

The mixer's pumped input impedance in the receiver is within 1 ohm of the
one the model is fitted to, so the model's prediction of the port mismatch
stands. The transistors lose gain in two places the model does not hold. The
LNA's own source falls by 0.11 to 0.25 dB once it drives the mixer, and the
mixer converts 0.02 to 0.14 dB less IF per port volt than when driven from
50 ohm. About 0.1 V of LO (54.2 GHz) leaks back from the mixer to the LNA's
output. Driven into the LNA alone at the same amplitude it takes only 0.03
to 0.07 dB off the LNA's gain, so most of the LNA's loss comes with the
other products that the pumped mixer returns to the LNA's output (twice the
LO at 108.4 GHz reads about 32 mV there at typical, the image 2 mV), or with
the LNA's output impedance under that swing, which this probe does not tell
apart. The mixer's loss per volt follows from the terminations that the LNA
presents at the image and the LO instead of 50 ohm.

A model that predicts these would need the mixer's LO and LO-harmonic
feedthrough to its RF port, an LNA whose output stage compresses on the
total swing at its output, and a mixer conversion that depends on the image
termination, each fitted from further single-block runs (the LNA with tones
driven into its output, the downconverter with a chosen image termination).
They are not in the model, because its error of at most 0.33 dB is well
inside the 1 dB limit of `model_cg`.

## 3. Step size

The step figures of section 1 come from scratch runs at tt. A copy of
`lna_tone` at -35 dBm, read from 1 to 2 ns, gave the LNA's gain as 13.12,
13.48 and 13.57 dB at steps of 1, 0.5 and 0.25 ps, against S21 of 13.65 dB.
A copy of `rx_cg` on the model, with parameters from a fit before its gains
were set from its own runs, gave 11.154, 11.219 and 11.236 dB at 0.5, 0.25
and 0.1 ps. The LNA's idle supply current in the same scratch copy, with the
RF source at 1 uV, fell from 6.71 to 6.57 mA over 8 ns at a 0.5 ps step,
and by 0.04 to 0.05 mA at a 2 ps step with or without the downconverter on
the bias lines, so part of the slow drift of the transistor benches follows
the step as well.
