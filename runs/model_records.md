# Records through the behavioural model

The Verilog-A model (`model/lna.va`, `model/mixer.va`, `model/ifbuf.va`) is
fitted at each corner from testbenches of that corner that hold one signal
block with the bias, and the records below were then taken through it. Each
comes from `make model-records`, which runs

    signoff sim model/records.toml records --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1 --out build/records/sim

with the fit of commit 13a5cce, which later commits leave unchanged, on the
design of commit afe2684 (the LNA after its crossed-corner change; the cells
have changed only in comments since). The transistor figures beside them
come from the same runs, with the LNA cores and the bias extracted
(capacitance only) and the mixer and IF buffer schematic. The figures marked
model come from the model. The CSV tables that `make plots` draws are left
in `build/records/`.

## Records on the redrawn design

`make model-records` was run again on commit 9223747, the commit of the CI run
in `runs/ci_times.md` (redrawn LNA cores, PMOS start-up, settled receiver
reads), while that CI run shared the machine. The transistor sweep now stops
at -20 dBm, where its levels still settle, so the model's own sweep adds -17
and -14 dBm. The model's input P1dB at typical is compared with the
transistors' by the `model` bench in the CI run (`model_p1db`, 0.31 dB:
model -22.50 dBm, transistors -22.82 dBm).

| Record | Corner | Model | Transistors |
|---|---|---|---|
| Input P1dB at 60 GHz (dBm) | tt | -22.50 | -22.82 (CI run) |
| Input P1dB at 60 GHz (dBm) | ss_cold | -21.97 | |
| Input P1dB at 60 GHz (dBm) | ss_hot | -19.48 | |
| Input P1dB at 60 GHz (dBm) | ff_cold | -24.70 | |
| Input P1dB at 60 GHz (dBm) | ff_hot | -22.49 | |
| Least conversion gain, RF 57 to 62 GHz (dB) | tt | 10.14 | |
| IF ripple, 4.7 to 6.9 GHz, LO 51.2 / 54.2 / 56.2 GHz (dB) | tt | 2.36 / 2.11 / 2.26 | 2.69 at 54.2 GHz |
| Largest IF response difference at LO 54.2 GHz (dB) | tt | 0.74 | |
| IIP3 per tone, tones of -30 dBm (dBm) | tt | -13.07 | -13.52 |

The sections below were made on the earlier design named above.

## 1. Input P1dB against the transistors

Before any other record was taken, the model's input P1dB was compared with
`rx_p1db` at typical. The project row `model_p1db` bounds the magnitude of the
difference at 1 dB. The figures below come from
`signoff sim signoff/bagnar.toml model_p1db --corner tt --samples 0 -j 1`
on commit 13a5cce, when `model_p1db` was still a bench of its own. The model
bench now makes the same comparison at typical on the fit it makes for
`model_cg`, and `signoff sim signoff/bagnar.toml model --corner tt --samples 0 -j 1`
on commit eb28bd3 gave the same figures to every printed digit (0.64321 dB,
and 0.28265 dB for `model_cg`).

| Figure | Model | Transistors | Difference |
|---|---|---|---|
| Input P1dB at 60 GHz, tt | -22.98 dBm | -23.62 dBm | 0.64 dB |

The gains at the seven levels from -40 to -14 dBm are given below, in dB,
from the same run.

| Level (dBm) | -40 | -30 | -26 | -23 | -20 | -17 | -14 |
|---|---|---|---|---|---|---|---|
| Model | 11.33 | 11.24 | 10.96 | 10.34 | 9.09 | 7.16 | 4.72 |
| Transistors | 11.16 | 10.96 | 10.61 | 10.04 | 8.95 | 6.95 | 4.41 |

Below -23 dBm the model compresses less than the transistors (0.09 against
0.20 dB at -30 dBm, 0.99 against 1.12 dB at -23 dBm) and then falls as fast.
Both curves are flat near the 1 dB point, so the P1dB moves more than the
gain. The model reads 0.15 to 0.34 dB high at every level.

## 2. Input P1dB at the five corners

The model's input P1dB at each corner is given below, with the fit made at
that corner. The transistor figures at the four outer corners come from the
datasheet's corners run (`signoff sim signoff/bagnar.toml rx_p1db`) on the
same design, which is not a sign-off figure, because the specification bounds
P1dB at typical alone.

| Corner | Model | Transistors | Difference |
|---|---|---|---|
| tt | -22.98 dBm | -23.62 dBm | 0.64 dB |
| ss_cold | -22.52 dBm | -22.97 dBm | 0.45 dB |
| ss_hot | -20.01 dBm | -20.23 dBm | 0.22 dB |
| ff_cold | -25.23 dBm | -25.94 dBm | 0.71 dB |
| ff_hot | -22.66 dBm | -23.19 dBm | 0.53 dB |

The model reads high at every corner, by 0.71 dB at most at ff_cold, where
both lie below the specification's -24 dBm. That limit holds at typical
alone.

## 3. IF response over the LO band

The receiver was driven with twelve tones of -50 dBm each, whose IFs are 4.7,
4.9 ... 6.9 GHz (`benches/rx_if.sp`). The model ran at LO 51.2, 54.2 and
56.2 GHz with its RF tones moved with the LO, and the transistors once at
54.2 GHz, all at typical.

| Run | Ripple, 4.7 to 6.9 GHz |
|---|---|
| model, LO 51.2 GHz | 2.11 dB |
| model, LO 54.2 GHz | 2.19 dB |
| model, LO 56.2 GHz | 2.29 dB |
| transistors, LO 54.2 GHz | 2.63 dB |

At LO 54.2 GHz the model's response lies 0.08 to 0.62 dB above the
transistors' over the twelve tones, most at the 6.9 GHz end. Both peak near
6 GHz, where the IF coil and shunt capacitor resonate at the buffer's input.

## 4. Conversion gain against RF frequency

The model's conversion gain at RF -30 dBm, with the IF held at 5.8 GHz and
the LO moved with the RF, falls from 12.33 dB at 57 GHz to 10.13 dB at
62 GHz at typical, through 11.24 dB at 60 GHz. The transistors' `rx_band` in
the `make plots` run gave 12.31, 10.96 and 9.68 dB at 57, 60 and 62 GHz.

## 5. Two-tone intermodulation

Two tones at 60.0 and 60.1 GHz give IFs at 5.8 and 5.9 GHz and third-order
products at 5.7 and 6.0 GHz (`benches/rx_im3.sp`, 3 to 13 ns window). The
input IP3 per tone is the worse of the two products.

| Level per tone | Model IIP3 | Transistors' IIP3 |
|---|---|---|
| -40 dBm | -9.06 dBm | |
| -35 dBm | -11.60 dBm | |
| -30 dBm | -13.92 dBm | -14.86 dBm |

At -30 dBm per tone the model reads 0.94 dB above the transistors. The
model's IIP3 moves with the level, because its limiters have a fitted knee
sharper than a cubic, so its third-order products fall faster than 3 dB per
dB below compression. Its IIP3 is therefore only a record at the level it
was taken at, and is not extrapolated.

## 6. Model bench time

The `model` bench was timed in its five-corner run of `runs/model_interface.md`
(`signoff sim signoff/bagnar.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1`,
commit 13a5cce), one corner at a time, on this project's 8-core machine while
three other sessions ran their own simulations. Wall time runs from the first
deck to the printed figures, and each run's time from its deck to its last
file. The bench runs two simulations at once, and every ngspice run is
single-threaded, so the runs' sum is about the bench's CPU time (48 min 5 s
of user time by `time` over the five corners, against 48 min 15 s summed).

| Corner | Wall time (s) | Runs' sum (s) | down_levels | lna_tone | down_if | rx_cg | lna_sp and lna_noise | model runs |
|---|---|---|---|---|---|---|---|---|
| tt | 331 | 613 | 206 | 168 | 116 | 110 | 5 | 7 |
| ss_cold | 301 | 549 | 203 | 150 | 102 | 83 | 3 | 8 |
| ss_hot | 318 | 621 | 199 | 173 | 132 | 104 | 5 | 7 |
| ff_cold | 308 | 601 | 212 | 193 | 104 | 80 | 5 | 7 |
| ff_hot | 285 | 511 | 182 | 128 | 100 | 88 | 5 | 7 |

The earlier fit ran `lna_tone` on the whole receiver with its LO (three
runs of 8 ns, each about as long as `rx_cg`, so about 300 s a corner here),
and `down_levels` and `down_if` with the LNA on the bias lines. In scratch
runs at tt at the same time, one level of `down_levels` took 103 s with the
LNA and 75 s without it. The fit now simulates the LNA alone for three runs
of 6 ns, read from 5 to 6 ns in the middle of the receiver's window, and the
downconverter alone, so a corner costs 511 to 621 s of runs against about
880 s before, about a third less. A level stepped up inside one run, which
would have saved its start, read the LNA's top level 0.2 dB and the
downconverter's 0.08 dB below a run of its own (scratch runs at tt), so every
level keeps its own run.

The input P1dB comparison was a second bench, `model_p1db`, which repeated
the whole fit at tt. Run on commit 13a5cce it took 698 s of wall time and
1144 s of runs, 683 s of them in `rx_p1db`. The model bench now runs
`rx_p1db` and the model's P1dB at tt on the fit it makes for `model_cg`, so
the second fit (about 460 s of runs) is gone, and no corner or row is
dropped. Run at tt on commit eb28bd3 (section 1), the bench took 650 s of
wall time and 1157 s of runs, where `rx_p1db` alone took 632 s (697 s and
1228 s in the run of `runs/model_fault.md`). Together the two benches come to about 3580 s of runs against about
5960 s for the earlier fit in this session's conditions, 40 % less. The
machine ran about 1.7 times slower than in the CI run of `runs/ci_times.md`
(`rx_p1db` 683 s against 407 s), so in CI the model benches' 60 CPU-minutes
should fall to about 36. The next CI run measures it.
