# Records through the behavioural model

The Verilog-A model (`model/lna.va`, `model/mixer.va`, `model/ifbuf.va`) is
fitted at each corner from the block testbenches of that corner, and the
records below were then taken through it. Each comes from
`make model-records`, which runs

    signoff sim model/records.toml records --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/records/sim

on the design of commit afe2684 (the LNA after its crossed-corner change). The transistor figures beside them come from the same runs,
with the LNA cores and the bias extracted (capacitance only) and the mixer and
IF buffer schematic. The figures marked model come from the model. The CSV
tables that `make plots` draws are left in `build/records/`.

## 1. Input P1dB against the transistors

Before any other record was taken, the model's input P1dB was compared with
`rx_p1db` at typical. The project row `model_p1db` bounds the magnitude of the
difference at 1 dB, and `signoff sim signoff/bagnar.toml model_p1db --corner tt`
gave 0.25 dB on the LNA before its crossed-corner change. On the design of
these records the same comparison, from the records run and the
`rx_p1db` run of `make plots`, is given below, and the CI run gives the row's
own figure (`runs/ci_times.md`).

| Figure | Model | Transistors | Difference |
|---|---|---|---|
| Input P1dB at 60 GHz, tt | -22.99 dBm | -23.62 dBm | 0.63 dB |

The two gain curves stay within 0.15 dB of each other at all seven levels
from -40 to -14 dBm. The P1dB moves more than the gain, because both curves
are flat near it: the transistors fall 0.54 dB at -26 dBm and 1.12 dB at
-23 dBm, the model 0.38 and 1.00 dB.

## 2. Input P1dB at the five corners

The model's input P1dB at each corner is given below, with the fit made at
that corner. The transistor figures at the four outer corners come from the
datasheet's corners run (`signoff sim signoff/bagnar.toml rx_p1db`), which is
not a sign-off figure, because the specification bounds P1dB at typical alone.

| Corner | Model | Transistors | Difference |
|---|---|---|---|
| tt | -22.99 dBm | -23.62 dBm | 0.63 dB |
| ss_cold | -22.62 dBm | -22.97 dBm | 0.35 dB |
| ss_hot | -20.14 dBm | -20.23 dBm | 0.09 dB |
| ff_cold | -25.18 dBm | -25.94 dBm | 0.76 dB |
| ff_hot | -22.72 dBm | -23.19 dBm | 0.47 dB |

The model reads high at every corner, by 0.76 dB at most at ff_cold, where
both lie below the specification's -24 dBm. That limit holds at typical
alone.

## 3. IF response over the LO band

The receiver was driven with twelve tones of -50 dBm each, whose IFs are 4.7,
4.9 ... 6.9 GHz (`benches/rx_if.sp`). The model ran at LO 51.2, 54.2 and
56.2 GHz with its RF tones moved with the LO, and the transistors once at
54.2 GHz, all at typical.

| Run | Ripple, 4.7 to 6.9 GHz |
|---|---|
| model, LO 51.2 GHz | 2.12 dB |
| model, LO 54.2 GHz | 2.19 dB |
| model, LO 56.2 GHz | 2.28 dB |
| transistors, LO 54.2 GHz | 2.63 dB |

At LO 54.2 GHz the model's response differs from the transistors' by 0.42 dB
at most over the twelve tones, at the 6.9 GHz end. Both peak near 6 GHz, where the IF coil and
shunt capacitor resonate at the buffer's input.

## 4. Conversion gain against RF frequency

The model's conversion gain at RF -30 dBm, with the IF held at 5.8 GHz and
the LO moved with the RF, falls from 12.10 dB at 57 GHz to 9.94 dB at 62 GHz
at typical. The transistors' `rx_band` in the `make plots` run gave 12.31,
10.96 and 9.68 dB at 57, 60 and 62 GHz.

## 5. Two-tone intermodulation

Two tones at 60.0 and 60.1 GHz give IFs at 5.8 and 5.9 GHz and third-order
products at 5.7 and 6.0 GHz (`benches/rx_im3.sp`, 3 to 13 ns window). The
input IP3 per tone is the worse of the two products.

| Level per tone | Model IIP3 | Transistors' IIP3 |
|---|---|---|
| -40 dBm | -9.17 dBm | |
| -35 dBm | -11.69 dBm | |
| -30 dBm | -13.94 dBm | -14.86 dBm |

At -30 dBm per tone the model reads 0.92 dB above the transistors. The
model's IIP3 moves with the level, because its limiters have a fitted knee
sharper than a cubic, so its third-order products fall faster than 3 dB per
dB below compression. Its IIP3 is therefore only a record at the level it
was taken at, and is not extrapolated.
