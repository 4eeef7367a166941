# LNA with its drawn wiring

Made by `tools/wiring.py` (`make wiring`) at commit c27c3a0.

Both LNA cores and the bias are simulated from their extracted layout (capacitance
only) and the mixer and IF buffer from their schematics. The wired runs put the
layout script's path resistances and lead inductances in series at the pins of the
extracted cores, with the kit's typical sheet and via figures at tt and its
high-resistance figures at ss_hot. Every figure comes from `signoff sim` with
`--samples 0`.

## 1. Rows with and without the wiring

The table gives every LNA row at tt and ss_hot.

| Row | Figure | Limit | tt without | tt with | ss_hot without | ss_hot with |
|---|---|---|---|---|---|---|
| lna_s21_flat | S21 ripple, 57 to 62 GHz | at most 3 dB | 1.495 | 1.363 | 2.092 | 1.868 |
| lna_s11 | S11 largest, 57 to 62 GHz | at most -8 dB | -9.681 | -9.858 | -11.15 | -11.79 |
| lna_mu | mu least, 1 to 120 GHz | at least 1 | 1.166 | 1.166 | 1.166 | 1.166 |
| lna_nf | NF at 60 GHz | at most 6 dB | 3.795 | 3.882 | 5.455 | 5.757 |
| lna_nf_typ | NF at 60 GHz, typical (stretch) | at most 4.5 dB | 3.795 | 3.882 |  |  |
| lna_vce_min | VCE least | at least 1.1 V | 1.209 | 1.208 | 1.163 | 1.159 |
| lna_vce_max | VCE largest | at most 1.3 V | 1.221 | 1.219 | 1.166 | 1.163 |
| (reported) | supply current, both stages |  | 6.281 | 6.193 | 5.971 | 5.875 |

## 2. Series elements

The table gives the elements put at each pin, from the layout script's report.

| Cell | Pin | Typical (ohm) | High (ohm) | Lead (um) | Lead (pH) |
|---|---|---|---|---|---|
| lna1_core | in | 0.014 | 0.016 | 3.0 | 1.5 |
| lna1_core | bx | 0.046 | 0.054 | 2.1 | 1.1 |
| lna1_core | ea | 0.266 | 0.499 | 14.5 | 7.3 |
| lna1_core | ba | 0.237 | 0.465 | 8.8 | 4.4 |
| lna1_core | ca | 0.267 | 0.501 | 11.9 | 5.9 |
| lna1_core | bi | 0.190 | 0.223 | 12.2 | 6.1 |
| lna1_core | vss | 0.087 | 0.182 | 0.0 | 0.0 |
| lna1_core | eb | 0.372 | 0.683 | 6.3 | 3.1 |
| lna1_core | cb | 0.403 | 0.758 | 11.9 | 5.9 |
| lna1_core | bb | 0.362 | 0.708 | 8.8 | 4.4 |
| lna1_core | out | 0.145 | 0.170 | 12.4 | 6.2 |
| lna1_core | vdd | 0.123 | 0.252 | 0.0 | 0.0 |
| lna1_core | vst | 0.012 | 0.013 | 2.6 | 1.3 |
| lna2_core | ea | 0.266 | 0.499 | 14.5 | 7.3 |
| lna2_core | ba | 0.237 | 0.465 | 8.8 | 4.4 |
| lna2_core | ca | 0.267 | 0.501 | 11.9 | 5.9 |
| lna2_core | bi | 0.210 | 0.246 | 13.2 | 6.6 |
| lna2_core | vss | 0.086 | 0.179 | 0.0 | 0.0 |
| lna2_core | eb | 0.372 | 0.683 | 6.3 | 3.1 |
| lna2_core | cb | 0.403 | 0.758 | 11.9 | 5.9 |
| lna2_core | bb | 0.362 | 0.708 | 8.8 | 4.4 |
| lna2_core | out | 0.124 | 0.145 | 11.6 | 5.8 |
| lna2_core | vdd | 0.123 | 0.252 | 0.0 | 0.0 |
| lna2_core | vst | 0.012 | 0.013 | 2.6 | 1.3 |
