# Sizing tables

The tables in this folder give small-signal and noise figures of one npn13G2 and one sg13_lv_nmos against bias. They size the LNA, mixer and IF buffer devices. They are simulated in ngspice 45 with the IHP SG13G2 kit's models at typical process (`hbt_typ`, `mos_tt`) and at -20, 27 and 85 C. `make tables` runs `python3 -m char.characterise`, which writes every CSV here in about 5 s with at most two ngspice runs at once. Each CSV opens with a comment line naming that command and the kit corner. Every figure in this document comes from `make tables` and from the kit's models. None is measured.

## 1. Files

The folder holds the following files.

| File | Contents |
|---|---|
| `characterise.py` | generator that writes the decks, runs ngspice in `build/char/` and extracts the figures |
| `npn13g2.sp` | npn13G2 bench, included by the generated decks |
| `sg13_lv_nmos.sp` | sg13_lv_nmos bench, included by the generated decks |
| `npn13g2.csv` | npn13G2 table, 144 rows |
| `sg13_lv_nmos.csv` | sg13_lv_nmos table, 63 rows |
| `npn13g2_noise_check.csv` | noise parameter fit against a grid search at one point |

## 2. Benches

The npn13G2 is held at VCE = 1.2 V with its collector current forced, so each row is at exactly the current it names. A servo copy of the device takes the current through its emitter. Three further copies with grounded emitters take the servo's VBE. Two of them give the Y-parameters (base driven, collector driven) and the third is the noise copy. Substrate is grounded and the kit's self-heating is left on. Bias tees, sources and the load are ideal.

The sg13_lv_nmos is one device of W = 10 um in 10 fingers, L = 0.13 um, with the kit's default (non-RF) model. Junction geometry is given on the instance as the kit's own formulas give it for an even finger count (AS = 2.2 um², AD = 1.9 um², PS = 16.4 um, PD = 13.8 um). Source and bulk are grounded.

The sweeps and the definition of each figure are listed below.

| Figure | Definition |
|---|---|
| npn13G2 bias | Nx = 1, 2, 4 and 6, collector current 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.75, 1, 1.5, 2, 2.5 and 3 mA per emitter |
| `beta` | IC / IB at DC, with self-heating |
| `gm_ms` | Re(Y21) at 1 GHz, which is above the thermal pole and includes the emitter and base resistances |
| `ft_ghz` | f·\|h21\| taken where \|h21\| falls through 10, from an `.ac` sweep of 0.1 GHz to 1 THz |
| `fmax_ghz` | 60 GHz · sqrt(U), with Mason's U from the Y-parameters at 60 GHz |
| `nfmin_db_60g`, `rs_opt_ohm`, `xs_opt_ohm`, `rn_ohm` | least-squares fit of F·Gs = a·Gs + Rn·(Gs² + Bs²) + b·Bs + c to `.noise` at 60 GHz from eight source impedances |
| sg13_lv_nmos bias | VDS = 0.6 V, VGS 0.2 to 1.2 V in 50 mV steps |
| `gm_over_id` | Re(Y21) at 10 MHz over ID |
| `ft_ghz` (MOS) | as for the npn13G2, from 10 MHz, or f·\|h21\| at 10 MHz where \|h21\| is already below 10 |
| `ron_ohm` | 1 / Re(Y22) at 10 MHz with VDS = 0, drain to source |

The \|h21\| = 10 point is used because the feed-through of the base-collector capacitance flattens \|h21\| above about fT/2. A direct unity crossing of the npn13G2 would read up to 30 % high in these runs.

Each noise source is a resistor held at 290 K through `dtemp` with a series inductor or capacitor, and the load makes no noise. The eight source impedances are spread around the expected optimum, and the fit must reproduce every one of them within 0.1 %. Chokes are 1 H and DC blocks 10 pF. A 1 F blocking capacitor upsets the `.noise` solution by a few tenths of a percent, which the fit residual exposes.

## 3. npn13G2 main points

The table below gives, for each Nx and temperature, the current density of peak fT and of least NFmin at 60 GHz, and NFmin with its optimum source impedance at 3 mA per device.

| Temp | Nx | JC at peak fT | Peak fT | Peak fmax | JC at least NFmin | Least NFmin | NFmin at 3 mA | Zopt at 3 mA |
|---|---|---|---|---|---|---|---|---|
| 27 C | 1 | 2.5 mA | 352 GHz | 457 GHz | 0.3 mA | 1.58 dB | 2.62 dB | 331 + j181 ohm |
| 27 C | 2 | 2.5 mA | 353 GHz | 456 GHz | 0.3 mA | 1.59 dB | 2.02 dB | 211 + j153 ohm |
| 27 C | 4 | 2.5 mA | 353 GHz | 455 GHz | 0.3 mA | 1.59 dB | 1.73 dB | 116 + j107 ohm |
| 27 C | 6 | 2.5 mA | 353 GHz | 455 GHz | 0.3 mA | 1.59 dB | 1.64 dB | 78 + j81 ohm |
| -20 C | 1 | 2.5 mA | 385 GHz | 498 GHz | 0.3 mA | 1.28 dB | 2.18 dB | 347 + j191 ohm |
| -20 C | 2 | 2.5 mA | 385 GHz | 498 GHz | 0.3 mA | 1.29 dB | 1.66 dB | 221 + j161 ohm |
| -20 C | 4 | 2.5 mA | 386 GHz | 497 GHz | 0.3 mA | 1.29 dB | 1.41 dB | 121 + j112 ohm |
| -20 C | 6 | 2.5 mA | 386 GHz | 498 GHz | 0.3 mA | 1.29 dB | 1.33 dB | 81 + j85 ohm |
| 85 C | 1 | 2.5 mA | 318 GHz | 413 GHz | 0.3 mA | 1.96 dB | 3.15 dB | 316 + j174 ohm |
| 85 C | 2 | 2.5 mA | 319 GHz | 412 GHz | 0.3 mA | 1.97 dB | 2.46 dB | 202 + j147 ohm |
| 85 C | 4 | 2.5 mA | 319 GHz | 410 GHz | 0.3 mA | 1.97 dB | 2.12 dB | 111 + j103 ohm |
| 85 C | 6 | 2.5 mA | 319 GHz | 410 GHz | 0.3 mA | 1.98 dB | 2.02 dB | 74 + j78 ohm |

JC is per emitter, and fmax peaks at the same density as fT. fT is flat near its peak and lies within 0.3 % of it at 3 mA per emitter. The least NFmin is found on the table's own grid (0.2, 0.3 and 0.4 mA per emitter), so its density is known to about ±0.1 mA. Because the kit's model scales with Nx, the figures per emitter hardly depend on Nx, and a device sized for 3 mA moves toward the NFmin optimum as Nx grows.

## 4. sg13_lv_nmos main points

The table below gives the W = 10 um device at a few gate voltages and 27 C, with Ron also at the two temperature ends.

| VGS | ID at VDS = 0.6 V | gm/ID | fT | Ron at 27 C | Ron at -20 C | Ron at 85 C |
|---|---|---|---|---|---|---|
| 0.4 V | 7.8 uA | 23.7 /V | 3.0 GHz | 11.6 kohm | 29.1 kohm | 4.89 kohm |
| 0.5 V | 53 uA | 15.0 /V | 11.2 GHz | 1.65 kohm | 2.48 kohm | 1.12 kohm |
| 0.6 V | 184 uA | 10.4 /V | 24.3 GHz | 535 ohm | 639 ohm | 456 ohm |
| 0.8 V | 857 uA | 5.65 /V | 55.9 GHz | 170 ohm | 174 ohm | 172 ohm |
| 1.0 V | 2.06 mA | 3.35 /V | 74.6 GHz | 96.5 ohm | 93.0 ohm | 105 ohm |
| 1.2 V | 3.52 mA | 2.14 /V | 78.4 GHz | 69.9 ohm | 65.3 ohm | 78.0 ohm |

Ron·W at VGS = 1.2 V is 700 ohm·um at 27 C. Below about 0.8 V Ron rises with falling temperature, and above it Ron falls, so the switch resistance is least sensitive to temperature near VGS = 0.8 V.

## 5. Noise parameter check

The least-squares noise parameters were checked against a brute-force search at 27 C, Nx = 4 and 0.75 mA per emitter (3 mA). `.noise` was run at 221 source impedances, R from 30 to 150 ohm and X from 40 to 200 ohm in 10 ohm steps, and the lowest noise figure was taken. The results below come from `make tables` and the kit's models.

| Method | Sources | NF at 60 GHz | Rs | Xs | Largest model error |
|---|---|---|---|---|---|
| fit | 8 | 1.728 dB | 116.1 ohm | 106.7 ohm | 1.4e-9 dB |
| grid | 221 | 1.729 dB | 120 ohm | 110 ohm | 4.5e-9 dB |

The grid minimum lies 0.001 dB above the fitted NFmin and at the grid point nearest the fitted optimum. The fitted parameters reproduce the noise figure at all 221 grid points within 5e-9 dB, which is the expected result for a linear noisy two-port.

## 6. Limits

The figures hold for the kit's typical models only, with self-heating and with no layout parasitics beyond those inside the device models. The noise figures are what ngspice computes from the kit's VBIC noise sources. No slow or fast process corner is tabulated.
