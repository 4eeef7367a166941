# Model-moving fault

The fault `if_shunt_slip` (`tests/faults/if_shunt_slip.patch`) types the IF
buffer's shunt capacitor `xcif` with a side of 72.5 um instead of 7.25 um, so
it is about 8 pF instead of 80 fF and shunts the IF at the buffer's input. In
`signoff run` it reruns `conv_gain` (`rx_cg`) at the five corners, which must
fail. Because the model is fitted from the downconverter that holds this
buffer, the model's own conversion gain must move with the transistors', and
the figures below show that it does.

Both rows come from `signoff sim signoff/bagnar.toml model --corner tt` at
commit e692001 with the LNA cores and the bias extracted and the mixer and
IF buffer schematic. The slip was applied to a copy of the committed tree by
`make model-fault`. The figures are the model bench's own.

| Design | Transistors' conversion gain | Model's conversion gain | cg_err_db | Model's IF ripple |
|---|---|---|---|---|
| as committed | 10.98 dB | 11.02 dB | 0.05 dB | 2.12 dB |
| with the IF shunt slip | -34.40 dB | -34.29 dB | 0.11 dB | 9.68 dB |

The model's conversion gain fell by 45.3 dB with the transistors' 45.4 dB, so
`cg_err_db` stays small, as it must for a model refitted from the faulty
block. The slip is seen in the model's own printed gain and IF ripple, and in
CI by the conversion gain row.
