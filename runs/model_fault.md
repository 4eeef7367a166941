# Model-moving fault

The fault `if_shunt_slip` (`tests/faults/if_shunt_slip.patch`) types the IF
buffer's shunt capacitor `xcif` with a side of 72.5 um instead of 7.25 um, so
it is about 8 pF instead of 80 fF and shunts the IF at the buffer's input. In
`signoff run` it reruns `conv_gain` (`rx_cg`) at the five corners, which must
fail. The model's mixer and buffer are fitted from `down_levels` and
`down_if`, which hold this buffer, so the model's own conversion gain must
move with the transistors', while its LNA, fitted from the LNA alone, must
not.

The row with the slip comes from `make model-fault`, which applies the patch
to a copy of the committed tree (commit 5f2a9e5) and runs
`signoff sim signoff/bagnar.toml model --corner tt --samples 0` there. The
row without it is the `model` bench at tt in the five-corner run of
`runs/model_interface.md` (commit 13a5cce, the same fit). Both have the LNA
cores and the bias extracted and the mixer and IF buffer schematic, and the
figures are the model bench's own.

The figures are given below, gains at 60 GHz and RF -30 dBm.

| Design | Transistors' conversion gain | Model's conversion gain | cg_err_db | Model's IF ripple | Downconverter from 50 ohm | LNA from its one-tone run |
|---|---|---|---|---|---|---|
| as committed | 10.96 dB | 11.24 dB | 0.28 dB | 2.19 dB | -2.28 dB | 13.46 dB |
| with the IF shunt slip | -34.74 dB | -34.19 dB | 0.55 dB | 9.84 dB | -47.52 dB | 13.46 dB |

The model's conversion gain fell by 45.4 dB with the transistors' 45.7 dB,
so `cg_err_db` stays small, as it must for a model refitted from the faulty
block. The slip is seen in the model's own printed gain, its IF ripple and
the downconverter's gain from 50 ohm, while the LNA's fitted gain does not
move, because no bench that the LNA is fitted from holds the buffer. In CI
the slip is caught by the conversion gain row, which `rx_cg` fails at every
corner (-34.74 dB at tt here, and from -28.8 to -40.5 dB in a faults-only
run before the LNA change). The same run also compared the input P1dB, which
the slip barely moves (model -23.13 dBm, transistors -23.66 dBm), because the
LNA compresses first.
