# Bagnar

Bagnar is a 60 GHz down-converting receiver front end in IHP SG13G2. An RF
signal from 57 to 62 GHz is amplified by a two-stage current-reuse LNA of
npn13G2 devices, mixed to a fixed 5.8 GHz IF by a single sg13_lv NMOS resistive
mixer with a low-side LO of 51.2 to 56.2 GHz at 0 dBm, and delivered into
50 ohm by an npn13G2 emitter follower. A self-biased delta-VBE core biases every
stage from one 2.5 V supply.

```
              vdd 2.5 V
                 |
   +-------------+----------------------------------------------+
   | bias: delta-VBE core, start-up, beta-helper mirrors, vbu    |
   +---+---------+-----------+-----------------+-----------------+
       |vbl1     |vbl2       |vbu               |iref_mix          |vbuf
       v         v           v                  v                  v
 rf_in -> lna1_core -> lna2_core -> rf match -> mixer -> IF low-pass -> ifbuf -> if_out
 50 ohm  (Qa under Qb) (Qa under Qb)              ^                             50 ohm
                                       lo_in -> LO match
                                       50 ohm
```

## 1. Results

`signoff/lna.toml` ends in `SIGNOFF PASS`. `signoff/bagnar.toml` meets every
row at every corner and mismatch sample, and catches the start-up fault, but
ends in `SIGNOFF OPEN`, because the IF shunt slip fault is listed in
`signoff/pending`: with that slip the IF node is still drifting when the
receiver is read, so the settled read refuses it at the slow corners, and
signoff does not count a refused read as a failure. Every figure below comes
from the CI run recorded in `runs/ci_times.md`, with its tables in
`runs/signoff_extracted_table.md`, `runs/signoff_extracted_values.csv` and
`runs/signoff_lna_table.md`. The LNA
cores and the bias are the drawn cells, extracted (capacitance only). Since
that run, lna2_core's output shunt pad is 0.39 um shorter. A later CI run
with it, on commit 36fe44a, moved each of signoff's figures by at most 0.011
in its own unit (dB, dBm, deg, V or mA), met every row and ended in the
verdicts above (`runs/lna2_shunt_pad.md`). The
mixer and IF buffer are schematic, with their estimated wire loads. The model
rows come from the behavioural model, fitted at each corner from benches that
hold one block each. Worst means the
worst of the five corners, or of the 30 mismatch samples at typical where the
row says so. The datasheet, `doc/datasheet.rst`, gives the least, typical and
greatest of every figure and the plots.

| Row | Limit | Typical | Worst | Worst at | Source |
|---|---|---|---|---|---|
| Conversion gain at 60 GHz, RF -30 dBm | at least -3 dB | 10.72 dB | 5.98 dB | ss_hot | extracted LNA and bias |
| Conversion gain at 57, 60, 62 GHz (least) | at least -3 dB | 9.64 dB | | tt only | extracted LNA and bias |
| Input P1dB at 60 GHz | at least -24 dBm | -22.82 dBm | | tt only | extracted LNA and bias |
| DC power | at most 40 mW | 20.90 mW | | tt only | extracted LNA and bias |
| LNA S21 ripple, 57 to 62 GHz | at most 3 dB | 1.50 dB | 2.09 dB | ss_cold | extracted |
| LNA S11, 57 to 62 GHz | at most -8 dB | -9.68 dB | -9.68 dB | tt | extracted |
| LNA NF at 60 GHz, source at 290 K | at most 6 dB | 3.79 dB | 5.45 dB | ss_hot | extracted |
| LNA NF at 60 GHz (stretch) | at most 4.5 dB | 3.79 dB | | tt only | extracted |
| LNA mu, 1 to 120 GHz | above 1 | 1.166 | 1.165 | ss_cold | extracted |
| Stacked VCE, least | at least 1.1 V | 1.209 V | 1.163 V | ss_hot | extracted |
| Stacked VCE, largest | at most 1.3 V | 1.221 V | 1.272 V | ff_hot | extracted |
| Stacked VCE under mismatch | 1.1 to 1.3 V | | 1.184 to 1.246 V | 30 samples | extracted |
| LNA current spread (stretch, missed) | sigma/mean at most 0.1 | 0.1005 | | 30 samples | extracted |
| Stage current after start-up | at least 1.5 mA | 3.12 mA | 2.67 mA | ss_cold | extracted |
| Stage current after start-up, mismatch | at least 1.5 mA | | 2.52 mA | 30 samples | extracted |
| Bias loop phase margin | at least 45 deg | 74.8 deg | 68.9 deg | ff_hot | schematic copy in `bias_loop`, extracted loads |
| Kicked inner LNA node, 2 ns after (project row) | at least 20 dB down | 24.1 dB | 21.3 dB | ss_hot | extracted |
| Model conversion gain error, magnitude | at most 1 dB | 0.32 dB | 0.38 dB | ff_cold | model against transistors |
| Model input P1dB error, magnitude (project row) | at most 1 dB | 0.31 dB | | tt only | model against transistors |
| IF response ripple (stretch, missed) | at most 3 dB | 2.11 dB | 3.66 dB | ss_hot | model |

The bias loops' phase margin is judged on the copy of the bias inside
`benches/bias_loop.sp`, which breaks each loop and is never extracted. A test
holds its devices equal to the cell's, and it carries the drawn bias's
extracted node capacitances (`make bias-loads`). Every receiver figure is
read from 13 to 18 ns and only once it has settled (section 2).

The extraction leaves out wiring resistance and inductance, so the layout
script estimates them from the drawn geometry, and `make wiring` puts them in
series at the core pins. Every LNA row still holds with them, with NF 3.88 dB
at tt and 5.76 dB at ss_hot (`runs/wiring.md`). On the extracted cores the
LNA's rows also hold at the twelve crossed corners of the specification's
ranges, with NF 5.97 dB at worst where slow transistors meet fast passives at
85 C (`runs/crossed_nf.md`, section 7). With the wiring estimate that
crossing reads 6.12 dB, and it stands in `signoff/pending`.

The receiver's input P1dB of -22.8 dBm meets the specification with 1.2 dB to
spare, and its conversion gain at typical sits 0.7 dB above the aim of +5 to
+10 dB. The IF response from the model misses its stretch aim at the slow
corners, where the LNA's gain falls across the RF band of the IF sweep. The
receiver noise figure is an estimate, because ngspice has no periodic noise
analysis. `make nf-estimate` gives 7.2 dB at typical and 10.1 dB at ss_hot,
single sideband with the image band counted (`runs/nf_estimate.md`).

## 2. Design

Each LNA stage stacks two npn13G2 common-emitter devices on one PTAT-like
current of about 3.2 mA. The lower device Qa (four emitters, for noise) is
degenerated by an emitter coil, and a high-impedance line with a cap_cmim
bypass grounds the upper device Qb's emitter at RF, so Qb (two emitters) is a
second gain stage. Each Qb is fed through a series cap_cmim of at least 30 fF
(45 fF in stage 1, 30 fF in stage 2) from a high source impedance, stage 2's
base coil is damped by 400 ohm of rppd, and a 52 ohm rppd at the output sets
the gain after Qb2. No stage's gain rests on a capacitor of a few fF: 1 fF
added on any core node moved S21 at 60 GHz by at most 0.34 dB on the
schematic of the third cut (`runs/lna_cap_sweep.md`). Coils and lines are lumped models with Q = 15 at
60 GHz, kept outside the drawn cores in `cells/lna.sp`, and were retuned for
the extracted cores (`runs/lna_extracted_tune.md`).

The mixer's switch is six sg13_lv_nmos instances of 8 um with four fingers
each, as the kit's rfnmos cell would draw them, simulated on the kit's RF
model (`rfmode=1`). Its gate rests near threshold, set by a diode-connected
replica of the same length. The IF buffer is an npn13G2 follower at 1.5 mA
whose output network raises its emitter load to about 200 ohm at 5.8 GHz.

The bias is a delta-VBE core of one npn13G2 unit against eight, with an
sg13_hv_pmos mirror. Its start-up branch is two sg13_hv_pmos devices: one
feeds the core's base line while the core is off, and a copy of the core's
current turns it off once the core runs, so no bias device rests saturated.
Each LNA reference takes about
65 % PTAT and 35 % CTAT current and drives Qa through a beta helper, and vbu
comes from a divider, a low-current replica and resistor drops, driven by an
amplifier with a PMOS output. Every conducting bias npn13G2 stays inside the
model's valid range (VCE at most 1.6 V, VBE at least 0.65 V) at the five
corners and the twelve crossed corners, with the drawn bias extracted
(`runs/bias_range.md`, section 7, and `runs/crossed_corners.md`; both
predate the PMOS start-up, which removed the last exempt device).

Every receiver figure is read settled. The receiver runs last 18 ns, the IF
is read from 13 to 18 ns, and `meas.cg` and `meas.p1db` refuse the figure
unless it agrees within 0.05 dB with the window at 3 ns and the two windows
lie at least twice apart the slowest time constant fitted to the supply
current and the gain of the same run (`runs/settling.md`).
`doc/design_review.rst` records every review and `doc/failures.rst` every
design failure met.

The behavioural model in `model/` holds three Verilog-A modules compiled by
OpenVAF (`make model`). The LNA is two resonators with input resistance,
series input noise, a smooth limiter and an output admittance of a resistor,
capacitor and coil in parallel. The mixer multiplies its limited RF voltage by
the LO, has an IF source resistance and a pumped RF input admittance of the
same form. The buffer is a resonant low-pass IF response with a limiter and a
50 ohm output. At each corner the `model` bench fits every block from
testbenches that hold that block alone with the bias: the LNA from `lna_sp`
(S21 shape, Z11 and Z22), `lna_noise` and `lna_tone` (one tone into 50 ohm at
three levels), and the mixer and buffer from `down_levels` (driven from
50 ohm at three levels, with the RF port's voltage and current) and `down_if`
(a twelve-tone IF sweep). The gains are then set so that the model's own runs
of `lna_tone` and `down_levels` give the transistors' levels. The model's
receiver therefore predicts how the LNA's output meets the mixer's input, and
the bench runs `rx_cg` on the transistors and on the model, whose netlist
keeps the transistor levels' pins so the same deck serves both. It prints the
magnitude of the difference (`model_cg`), the model's own gain and its IF
ripple (`if_flat`), and the same model with both ports at 50 ohm beside the
transistors' cascaded block gains (`runs/model_interface.md`). At typical
the same bench also runs `rx_p1db` on both and prints the difference of the
input P1dB (`model_p1db`). `make model-records` takes the longer records
through the model (`runs/model_records.md`).

## 3. Layout

The two LNA cores and the bias are drawn by one gdstk script,
`layout/cores.py`, from the kit's KLayout PCells (npn13G2, rppd, cap_cmim,
pmosHV, ntap1, ptap1), which `layout/pcells.py` makes one at a time under the
kit's Python. Each cell has a ptap1 and Metal1 ground frame. Each LNA core is
one band between two rows of pins: Qa (collector down) and Qb (collector up)
face the bypass between them, every terminal reaches TopMetal1 or Metal5
through a via tower and its pin on the nearest edge, and a Metal1 and
Metal2 ground plane fills the band. `make layout` prints the resistance,
lead and current rating of every LNA path, and stops if one breaks its bound.
In the bias, devices sit in rows and every net runs on a named Metal3 track
in the channel beside its row, joined across channels by Metal4 spines. The
nine core units form one common-centroid row with a dummy at each end, and
the core's PMOS mirror is interdigitated finger by finger. `make layout`
writes `build/gds/`, `make pictures` draws `doc/lna1_core.png`,
`doc/lna2_core.png` and `doc/bias.png` from it, and `make wiring` reruns the
LNA rows with the drawn wiring put back at the core pins
(`runs/wiring.md`). The coils and lines are not drawn, because Magic
extracts no inductance.

## 4. Getting started

Two commands do all the set-up on a fresh machine of this project's kind
(Debian with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, OpenVAF,
KLayout, Magic, Netgen and `signoff`). The first draws the cells and runs the main
job, the receiver's conversion gain at typical. The second runs every test
and the whole sign-off.

```
python3 -m pip install -r requirements.txt && make layout cg
bash .ci/run
```

`make test` is the test command that `.ci/run` calls. It compiles the model,
runs the unit tests (pytest), prints the open items of `signoff/pending`, draws the cells and
runs `signoff run` on each configuration in `signoff/`. gdstk comes from the
Python registry; the kit's PCells run under the kit's own Python
(`PYTHON_EXE`, by default `/opt/eda/bin/python3`), which has the klayout
module.

## 5. Sign-off

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It simulates every bench at the five corners and the
mismatch samples, and judges each figure against the locked rows.
`signoff/bagnar.toml` holds the receiver (kind models) and simulates the
drawn cells from their extraction; `signoff/lna.toml` holds the drawn cells
(kind analog) to DRC, LVS and the LNA's noise figure on the extracted cores.
Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand
in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off.

## 6. Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the levels `lna.sp`, `downconv.sp`, `rx.sp` that place coils and lines |
| `benches/` | ngspice testbenches, one for each row |
| `layout/` | the gdstk layout script, its PCell maker and the picture script |
| `meas/` | measurement code the benches' post commands call |
| `budget/` | cascade budget (`make budget`) and the receiver NF estimate from measured blocks (`make nf-estimate`) |
| `char/` | sizing tables of npn13G2 and sg13_lv_nmos (`make tables`) |
| `tools/` | deck generators, the capacitance sweep and the CI time table |
| `signoff/` | sign-off configurations, locked rows and the pending list |
| `runs/` | recorded results of runs too long for CI |
| `model/` | Verilog-A modules, the model's receiver netlist, its fit, the `model` benches and the records |
| `doc/` | datasheet (`doc/datasheet.rst`), its plots (`make plots`), design review, design failures and pictures of the drawn cells |
| `tests/` | unit tests, with inputs in `tests/cases/`, typed-in figures in `tests/fixtures/` and planted faults in `tests/faults/` |
