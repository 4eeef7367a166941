# Model-moving fault

The fault `if_shunt_slip` (`tests/faults/if_shunt_slip.patch`) types the IF
buffer's shunt capacitor `xcif` with a side of 72.5 um instead of 7.25 um, so
it is about 8 pF instead of 80 fF and shunts the IF at the buffer's input. In
`signoff run` it reruns `conv_gain` (`rx_cg`) at the five corners, which must
fail. Because the model is fitted from the downconverter that holds this
buffer, the model's own conversion gain must move with the transistors', and
the figures below show that it does.

The row with the slip comes from `make model-fault`, which applies the patch
to a copy of the committed tree (commit afe2684) and runs
`signoff sim signoff/bagnar.toml model --corner tt` there. The row without it
is the `model` bench at tt in the CI run of `runs/ci_times.md`. Both have the
LNA cores and the bias extracted and the mixer and IF buffer schematic, and
the figures are the model bench's own.

| Design | Transistors' conversion gain | Model's conversion gain | cg_err_db | Model's IF ripple |
|---|---|---|---|---|
| as committed | 10.96 dB | 11.03 dB | 0.07 dB | 2.19 dB |
| with the IF shunt slip | -34.74 dB | -34.43 dB | 0.30 dB | 9.82 dB |

The model's conversion gain fell with the transistors', so `cg_err_db` stays
small, as it must for a model refitted from the faulty block. The slip is
seen in the model's own printed gain and IF ripple, and in CI by the
conversion gain row, which the fault fails at all five corners (from -28.8 to
-40.5 dB in a faults-only run before the LNA change).
