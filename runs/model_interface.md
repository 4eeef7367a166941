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
LNA's gain from its own transient at the benches' 0.5 ps step reads 0.19 dB
below S21 at every corner (13.46 against 13.65 dB at typical). The same
transient at 0.25 ps reads 13.57 dB and at 1 ps 13.12 dB, so the difference
falls with the square of the step and belongs to the integration, which
`rx_cg` shares. The model takes the LNA's gain from `lna_tone` for that
reason, and its own transients lose about 0.08 dB at 60 GHz in the same way
(11.154, 11.219 and 11.236 dB at 0.5, 0.25 and 0.1 ps at typical), so its
gains are set from its own runs of `lna_tone` and `down_levels`.

The model predicts a small gain from the mismatch of the two ports (+0.05 to
+0.12 dB), because the LNA's 37 + j3 ohm and the mixer's 43 - j10 ohm at
typical deliver more voltage into each other than each does with 50 ohm. The
transistors lose 0.09 to 0.43 dB against their tone cascade instead. The
model therefore predicts none of the remaining interface effect, and its
error of 0.19 to 0.33 dB is about the sum of the two.

## 2. Where the transistors lose it

`python3 tools/model_interface.py build/sim/model/spec/model/*` reruns
`rx_cg` at each corner with a 0 V source between the LNA and the
downconverter (the receiver's own three blocks, placed as `cells/rx.sp`
places them), reads the LNA's output voltage and current there, and compares
them with the block benches of the same corner. It also runs the LNA alone
with RF -30 dBm and the LO amplitude found at its output driven into its
50 ohm load. The LNA's source in place is the Thevenin voltage behind Z22
(port voltage plus Z22 times port current) against the one that `lna_tone`
gives. The mixer's IF per volt in place is the buffer input at 5.8 GHz per
volt at the RF port, against `down_levels` interpolated to the same port
level.

PROBE_TABLE

PROBE_TEXT
