# Runs asked for by the design review

Each figure comes from the schematic and was printed by
`signoff sim signoff/bagnar.toml BENCH --corner CORNER --samples 0`, except
where a line names another command. The whole sign-off run of
`runs/signoff_schematic_table.md` repeated every one of them at every corner.
The single runs below used the same decks, but the typical rx figures were
taken once with `method=gear` in the sign-off options, which read 0.2 dB
lower than the default trapezoidal integration that the configuration now
uses.

## 1. VCE split, lna_dc at five corners

The table gives the VCE of each stacked device (stage 1 then stage 2) and the
supply current of both stages.

| Corner | Qa1 (V) | Qb1 (V) | Qa2 (V) | Qb2 (V) | ilna (mA) |
|---|---|---|---|---|---|
| tt | 1.215 | 1.218 | 1.213 | 1.218 | 6.20 |
| ss_cold | 1.162 | 1.172 | 1.159 | 1.172 | 5.69 |
| ss_hot | 1.168 | 1.159 | 1.166 | 1.160 | 6.21 |
| ff_cold | 1.269 | 1.261 | 1.266 | 1.261 | 7.02 |
| ff_hot | 1.268 | 1.265 | 1.265 | 1.266 | 6.70 |

## 2. Band shift, lna_sp at the slow and fast corners

| Corner | S21 at 60 GHz (dB) | S21 ripple (dB) | S11 worst (dB) | mu least |
|---|---|---|---|---|
| ss_hot | 12.4 | 1.12 | -17.5 | 1.051 |
| ff_cold | 22.1 | 0.34 | -11.3 | 1.049 |
| tt | 17.4 | 0.72 | -14.6 | 1.050 |

## 3. Bias loops at typical

bias_loop printed a phase margin for each of its four loops: 76.5 deg (beta
helper 1), 76.4 deg (beta helper 2), 86.8 deg and 71.9 deg (the other two
loops of the bias cell, listed in `benches/bias_loop.sp`). The least is
71.9 deg.

## 4. Conversion gain where it is worst

rx_cg at ss_hot gave 9.22 dB, and 19.46 dB at ff_cold.

## 5. NF measurement and coil Q

See `meas_checks.md`: the matched 3 dB attenuator reads 3.000 dB at 290 K and
3.481 dB at 85 C, and the coil's Q is 15.00 at 60 GHz and 9.95 at 5.8 GHz.

## 6. Runs for the review of the bias change

`benches/bias_vce.sp`, which `tools/bias_vce.py` writes from `cells/bias.sp`,
prints the VCE and VCB of every npn13G2 in the bias from an operating point of
the whole receiver. It was run with `make bias-vce CORNER=...`. The table gives
the devices with the largest VCE.

| Device | tt (V) | ss_cold (V) | ff_cold (V) | ff_hot (V) |
|---|---|---|---|---|
| xq2a to xq2p, core large side | 1.336 | 1.228 | 1.514 | 1.428 |
| xqsu, start-up follower (off) | 1.736 | 1.587 | 1.794 | 1.898 |
| xqh1, beta helper | 1.620 | 1.471 | 1.703 | 1.783 |
| xqr1, reference | 1.544 | 1.654 | 1.607 | 1.402 |
| xqhf, vbuf helper | 1.487 | 1.358 | 1.567 | 1.623 |
| xqf, vbuf reference | 1.503 | 1.613 | 1.595 | 1.364 |

The stacked VCEs under mismatch at the 2.6 V and 2.4 V cold corners came from
30 seeds each of `python3 tools/simdeck.py benches/lna_dc.sp --corner CORNER
--seed N` (N = 1 to 30), which loads the kit's mismatch libraries as signoff
does. At ff_cold the four VCEs spanned 1.238 to 1.294 V, and at ss_cold 1.123
to 1.200 V.
