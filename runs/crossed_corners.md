# Crossed corners

The locked corners move every parameter together. Each block's shortest
benches were also run once at the twelve crossings below, which the
specification's ranges allow and the locked set leaves out. None of these
corners is in CI. They come from a scratch configuration under `build/` that
includes `signoff/bagnar.toml`, adds the `bias_vce` deck as a bench and one
`[[corner]]` for each crossing, and was run as

    signoff sim build/crossed.toml BENCHES --corner CROSSINGS --samples 0 -j 4

The LNA cores and the bias are the drawn cells, extracted (capacitance only);
the mixer and IF buffer are schematic. The bias and LNA figures were taken
with the design as it stands, apart from Qa's base and emitter leads, drawn
after these runs (they moved NF at ss_hot by -0.05 dB). The LNA's ripple,
S11, mu and NF were run again after stage 1's `xrca` and stage 2's `xrout`
changed (LNA noise figure at the crossed corners). Neither resistor carries DC current, so the
VCE and current columns stand.

## 1. Crossings

| Name | Process (MOS, HBT) | res, cap | Supply | Temperature |
|---|---|---|---|---|
| ff_hot_lv | ff, bcs | bcs | 2.4 V | 85 C |
| ff_cold_lv | ff, bcs | bcs | 2.4 V | -20 C |
| ss_cold_hv | ss, wcs | wcs | 2.6 V | -20 C |
| ss_hot_hv | ss, wcs | wcs | 2.6 V | 85 C |
| ff_pslow_cold | ff, bcs | wcs | 2.5 V | -20 C |
| ff_pslow_hot | ff, bcs | wcs | 2.5 V | 85 C |
| ss_pfast_cold | ss, wcs | bcs | 2.5 V | -20 C |
| ss_pfast_hot | ss, wcs | bcs | 2.5 V | 85 C |
| mos_ss_hbt_ff_cold | ss, bcs | typical | 2.5 V | -20 C |
| mos_ss_hbt_ff_hot | ss, bcs | typical | 2.5 V | 85 C |
| mos_ff_hbt_ss_cold | ff, wcs | typical | 2.5 V | -20 C |
| mos_ff_hbt_ss_hot | ff, wcs | typical | 2.5 V | 85 C |

## 2. LNA

`lna_sp`, `lna_noise` and `lna_dc`. The rows' limits are 3 dB of ripple,
-8 dB of S11, 6 dB of NF, mu above 1 and 1.1 to 1.3 V of VCE.

| Crossing | Ripple (dB) | S11 (dB) | mu | NF (dB) | VCE (V) | Both stages (mA) |
|---|---|---|---|---|---|---|
| ff_hot_lv | 1.57 | -10.13 | 1.168 | 3.65 | 1.154 to 1.172 | 7.16 |
| ff_cold_lv | 1.49 | -10.01 | 1.167 | 2.56 | 1.161 to 1.164 | 7.12 |
| ss_cold_hv | 2.75 | -9.91 | 1.165 | 3.81 | 1.264 to 1.270 | 5.43 |
| ss_hot_hv | 2.69 | -11.10 | 1.166 | 5.34 | 1.261 to 1.266 | 6.02 |
| ff_pslow_cold | 2.33 | -9.17 | 1.165 | 2.40 | 1.207 to 1.217 | 6.37 |
| ff_pslow_hot | 2.38 | -9.70 | 1.166 | 3.43 | 1.206 to 1.218 | 6.29 |
| ss_pfast_cold | 2.09 | -9.76 | 1.167 | 4.15 | 1.211 to 1.226 | 6.08 |
| ss_pfast_hot | 2.09 | -10.91 | 1.168 | 5.84 | 1.208 to 1.222 | 6.85 |
| mos_ss_hbt_ff_cold | 1.92 | -9.50 | 1.166 | 2.47 | 1.210 to 1.214 | 6.73 |
| mos_ss_hbt_ff_hot | 1.98 | -9.82 | 1.167 | 3.52 | 1.203 to 1.221 | 6.69 |
| mos_ff_hbt_ss_cold | 2.46 | -9.78 | 1.166 | 3.96 | 1.215 to 1.221 | 5.73 |
| mos_ff_hbt_ss_hot | 2.43 | -10.95 | 1.167 | 5.56 | 1.213 to 1.216 | 6.41 |

Before that change the LNA read 6.34 dB of NF at ss_pfast_hot, where slow
transistors at 85 C meet fast passives, and 5.97 dB at mos_ff_hbt_ss_hot.
Both are HBT-slow and hot, and at ss_pfast_hot the fast rppd and MIM corners
took 0.7 and 1.0 dB of the LNA's S21 (against ss_hot). It now reads
5.84 dB at ss_pfast_hot and 5.56 dB at mos_ff_hbt_ss_hot.

## 3. Bias

`bias_vce` (operating point), `bias_loop`, and `bias_start` at the three
crossings where start-up is tightest. The valid range of the model is VCE at
most 1.6 V and VBE at least 0.65 V for every conducting device; the start-up
pair is exempt (off and saturated by design). The VBE figures are after the
CTAT follower's current was raised (`runs/bias_range.md`, section 7).

| Crossing | Bias (uA) | Stage 1 (mA) | Largest VCE (V) | Least VBE (V) | Loop margin (deg) |
|---|---|---|---|---|---|
| ff_hot_lv | 607 | 3.67 | 1.309 (xqh2) | 0.654 (xqp2) | 68.5 |
| ff_cold_lv | 482 | 3.69 | 1.415 (xqr1) | 0.775 (xqp2) | 72.5 |
| ss_cold_hv | 422 | 2.76 | 1.451 (xqr1) | 0.784 (xqd1) | 74.5 |
| ss_hot_hv | 550 | 3.05 | 1.349 (xq2a) | 0.670 (xqp2) | 74.0 |
| ff_pslow_cold | 399 | 3.29 | 1.450 (xq2a) | 0.772 (xq2a) | 72.4 |
| ff_pslow_hot | 502 | 3.21 | 1.414 (xqh2) | 0.651 (xqp2) | 68.5 |
| ss_pfast_cold | 510 | 3.10 | 1.459 (xqr1) | 0.789 (xqd1) | 74.4 |
| ss_pfast_hot | 666 | 3.48 | 1.252 (xqr1) | 0.673 (xqp2) | 73.8 |
| mos_ss_hbt_ff_cold | 437 | 3.48 | 1.411 (xqr1) | 0.774 (xqd1) | 72.4 |
| mos_ss_hbt_ff_hot | 550 | 3.42 | 1.412 (xqh2) | 0.654 (xqp2) | 68.4 |
| mos_ff_hbt_ss_cold | 461 | 2.92 | 1.454 (xqr1) | 0.786 (xq2a) | 74.5 |
| mos_ff_hbt_ss_hot | 603 | 3.26 | 1.349 (xq2a) | 0.670 (xqp2) | 74.0 |

Before the follower's current was raised, xqc read 0.648 V at ff_pslow_hot.
Before the vbu loop's Miller capacitor went to 2.6 pF, that loop had 36 to
53 deg at these crossings (failure 37 in `doc/failures.rst`).

`bias_start`, least stage current after both ramps: 3.43 mA at ff_cold_lv,
3.50 mA at ff_hot_lv and 2.68 mA at ss_cold_hv (row: at least 1.5 mA). The
first run at ff_hot_lv, on the schematic bias, stopped at 0.48 us of the 1 us
ramp (failure 29); the short ramp now keeps its steps at 0.5 ns.

## 4. Mixer and IF buffer

`down_cg` (RF -20 dBm, LO 0 dBm) with its gate peak. With `trtol=20` ten of
these twelve runs stopped at their first step; all ran with `trtol=50`
(failure 28).

| Crossing | Downconverter gain (dB) | Gate peak (V) |
|---|---|---|
| ff_hot_lv | -3.39 | 1.055 |
| ff_cold_lv | -2.37 | 1.042 |
| ss_cold_hv | -1.86 | 1.159 |
| ss_hot_hv | -2.74 | 1.173 |
| ff_pslow_cold | -1.78 | 1.015 |
| ff_pslow_hot | -2.66 | 1.023 |
| ss_pfast_cold | -2.45 | 1.186 |
| ss_pfast_hot | -3.44 | 1.205 |
| mos_ss_hbt_ff_cold | -1.64 | 1.170 |
| mos_ss_hbt_ff_hot | -2.53 | 1.187 |
| mos_ff_hbt_ss_cold | -2.33 | 1.030 |
| mos_ff_hbt_ss_hot | -3.28 | 1.039 |

The gate stays below 1.21 V everywhere, and the downconverter's gain spans
-1.64 to -3.44 dB against -1.88 to -3.38 dB at the locked corners.
