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

Every figure below comes from the schematic (no layout is drawn yet), from
the whole sign-off run `signoff run signoff/bagnar.toml` recorded in
`runs/signoff_schematic_table.md`. Worst means the worst of the five corners,
or of the 30 mismatch samples at typical where the row says so. The rows that
the specification holds on the extracted LNA are met on the schematic only,
and stay open in `signoff/pending` until the layout exists.

| Row | Limit | Typical | Worst | Worst at | Source |
|---|---|---|---|---|---|
| Conversion gain at 60 GHz, RF -30 dBm | at least -3 dB | 14.8 dB | 9.2 dB | ss_hot | schematic |
| Conversion gain at 57, 60, 62 GHz (least) | at least -3 dB | 14.2 dB | | tt only | schematic |
| Input P1dB at 60 GHz | at least -24 dBm | -22.9 dBm | | tt only | schematic |
| DC power | at most 40 mW | 20.8 mW | | tt only | schematic |
| LNA S21 ripple, 57 to 62 GHz | at most 3 dB | 0.72 dB | 1.21 dB | ss_cold | schematic |
| LNA S11, 57 to 62 GHz | at most -8 dB | -14.6 dB | -11.3 dB | ff_cold | schematic |
| LNA NF at 60 GHz, source at 290 K | at most 6 dB | 3.83 dB | 5.52 dB | ss_hot | schematic |
| LNA NF at 60 GHz (stretch) | at most 4.5 dB | 3.83 dB | | tt only | schematic |
| LNA mu, 1 to 120 GHz | above 1 | 1.050 | 1.048 | ff_hot | schematic |
| Stacked VCE, least | at least 1.1 V | 1.213 V | 1.159 V | ss_hot | schematic |
| Stacked VCE, largest | at most 1.3 V | 1.218 V | 1.269 V | ff_cold | schematic |
| Stacked VCE under mismatch | 1.1 to 1.3 V | | 1.177 to 1.249 V | 30 samples | schematic |
| LNA current spread (stretch) | sigma/mean at most 0.1 | 0.074 | | 30 samples | schematic |
| Stage current after start-up | at least 1.5 mA | 3.10 mA | 2.85 mA | ss_cold | schematic |
| Stage current after start-up, mismatch | at least 1.5 mA | | 2.29 mA | 30 samples | schematic |
| Bias loop phase margin | at least 45 deg | 71.9 deg | 68.3 deg | ff_hot | schematic |
| Model conversion gain error | at most 1 dB | not built | | | model |
| IF response ripple (stretch) | at most 3 dB | not built | | | model |

The receiver noise figure is an estimate, because ngspice has no periodic
noise analysis. The cascade budget (`make budget`) gives it from block figures
by Friis.

## 2. Design

Each LNA stage stacks two npn13G2 common-emitter devices on one 3 mA current.
The lower device Qa (four emitters, for noise) drives the upper device Qb (two
emitters, for gain) through a coupling capacitor, and a high-impedance line
with a cap_cmim bypass grounds Qb's emitter at RF. Stage 2's collector sees
about 150 ohm through its output match, so its whole current swing reaches
the load. The mixer is one 48 um sg13_lv_nmos switch with its gate held near
threshold by a replica, and the IF buffer is an npn13G2 follower at 1.5 mA
whose output network raises its emitter load to about 200 ohm at 5.8 GHz.
Coils and lines are lumped models with Q = 15 at 60 GHz, kept outside the
cells that will be drawn.

The bias differs from the first plan in two ways, both found in the first
transistor cut. Each LNA reference mixes PTAT and CTAT current (about 40 and
60 %), because PTAT alone took the stage current from 2.1 to 4.4 mA over the
corners. vbu comes from a divider, a low-current replica and resistor drops
driven by an amplifier with a PMOS output, because diodes at Qb's current
density would cost three times the bias budget and a follower cannot reach
vbu at 2.4 V. `doc/design_review.rst` records the reviews of both changes,
and `doc/failures.rst` every design failure met.

## 3. Getting started

Two commands do all the set-up on a fresh machine of this project's kind
(Debian with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and `signoff`).
The first runs the main job, the receiver's conversion gain at typical. The
second runs every test and the whole sign-off.

```
python3 -m pip install -r requirements.txt && make cg
bash .ci/run
```

`make test` is the test command that `.ci/run` calls. It runs the unit tests
(pytest), prints the open items of `signoff/pending`, and runs `signoff run`
on each configuration in `signoff/`.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It simulates every bench at the five corners and the
mismatch samples, and judges each figure against the locked rows in
`signoff/bagnar.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is
signed off. While rows stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`, which is not a sign-off.

## 5. Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the levels `lna.sp`, `downconv.sp`, `rx.sp` that place coils and lines |
| `benches/` | ngspice testbenches, one for each row |
| `meas/` | measurement code the benches' post commands call |
| `budget/` | cascade budget (`make budget`) |
| `char/` | sizing tables of npn13G2 and sg13_lv_nmos (`make tables`) |
| `signoff/` | sign-off configuration, locked rows and the pending list |
| `runs/` | recorded results of runs too long for CI |
| `doc/` | design review and design failures |
| `tests/` | unit tests, with inputs in `tests/cases/` and typed-in figures in `tests/fixtures/` |
