# lna2_core output shunt pad against rule M3.e

The via stack on the top end of lna2_core's output shunt (Metal1 to Metal5,
7.36 um wide) now ends 0.6 um below the 0.5 um Metal3 feed that crosses above
it at y = 9.0 um, where it stood 0.21 um from it before; rule M3.e asks
0.24 um beside a line wider than 0.39 um over a run of more than 1 um. The
pad is 4.61 um tall instead of 5.0 um, with 9 rows of 15 cuts a level, and
`make layout` prints the path "out, cout to rout" at 0.403 ohm (typical) and
0.754 ohm (high figures), against 0.367 and 0.684 ohm before. No other shape
of the three drawn cells changed.

## 1. DRC and LVS

`signoff run signoff/lna.toml` (signoff 1.6c) on the changed layout ended in
`SIGNOFF PASS`: zero errors in the kit's KLayout deck (antenna and density
rules not run), LVS match on all three cells, and the planted bias layout
slip caught. The kit's deck reports no M3.e error before the change either,
because it checks M1.e, M1.f, Mn.e and Mn.f as a separation between a layer
and its own wide part, which found no pair here. So, in this session, a
KLayout script that is not kept listed every space under those rules' limits
with a run over their lengths on Metal1 to Metal5 of `lna1_core`, `lna2_core`
and `bias`, with one of its edges on a line over the rule's width. Before the
change it listed the one pair above, at (87.68, 8.645) um; after it, none. CI
does not repeat that search.

## 2. Figures at typical

`signoff sim signoff/bagnar.toml lna_sp lna_noise --corner tt --samples 0`
and `signoff sim signoff/bagnar.toml rx_cg --corner tt --samples 0`, on the
layout before the change (a work tree of commit 2725e75) and after it, LNA
cores and bias extracted (capacitance only), mixer and IF buffer schematic.

| Figure | Before | After |
|---|---|---|
| LNA S21 ripple, 57 to 62 GHz (dB) | 1.4952 | 1.4923 |
| LNA S11 largest, 57 to 62 GHz (dB) | -9.6840 | -9.6838 |
| LNA S21 at 60 GHz (dB) | 13.304 | 13.298 |
| LNA mu least, 1 to 120 GHz | 1.1664 | 1.1664 |
| LNA NF at 60 GHz (dB) | 3.7939 | 3.7938 |
| Conversion gain at 60 GHz, RF -30 dBm (dB) | 10.725 | 10.730 |

Every figure moves by 0.006 dB or less. The other corners and the mismatch
samples were not run for this change apart from the CI run below.
