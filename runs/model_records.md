# Records through the behavioural model

The Verilog-A model (`model/lna.va`, `model/mixer.va`, `model/ifbuf.va`) is
fitted at each corner from the block testbenches of that corner, and the
records below were then taken through it. Each comes from
`make model-records`, which runs

    signoff sim model/records.toml records --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/records/sim

with the model code of commit e692001 (the model, its fit and the benches are
unchanged since). The transistor figures beside them come from the same runs,
with the LNA cores and the bias extracted (capacitance only) and the mixer and
IF buffer schematic. The figures marked model come from the model. The CSV
tables that `make plots` draws are left in `build/records/`.

## 1. Input P1dB against the transistors

Before any other record was taken, the model's input P1dB was compared with
`rx_p1db` at typical. The project row `model_p1db` bounds the magnitude of the
difference at 1 dB, and `signoff sim signoff/bagnar.toml model_p1db --corner tt`
gave the figures below.

| Figure | Model | Transistors | Difference |
|---|---|---|---|
| Input P1dB at 60 GHz, tt | -22.49 dBm | -22.74 dBm | 0.25 dB |

## 2. Input P1dB at the five corners

The model's input P1dB at each corner is given below, with the fit made at
that corner. The transistor figures at the four outer corners come from the
datasheet's corners run (`signoff sim signoff/bagnar.toml rx_p1db`), which is
not a sign-off figure, because the specification bounds P1dB at typical alone.

| Corner | Model | Transistors | Difference |
|---|---|---|---|
| tt | -22.49 dBm | -22.74 dBm | 0.25 dB |
| ss_cold | -22.10 dBm | | |
| ss_hot | -19.53 dBm | -19.60 dBm | 0.07 dB |
| ff_cold | -24.61 dBm | -25.25 dBm | 0.64 dB |
| ff_hot | -22.27 dBm | | |

The model follows the transistors at both ends of the range. At ff_cold it
reads 0.64 dB high, below the specification's -24 dBm as the transistors do.

## 3. IF response over the LO band

The receiver was driven with twelve tones of -50 dBm each, whose IFs are 4.7,
4.9 ... 6.9 GHz (`benches/rx_if.sp`). The model ran at LO 51.2, 54.2 and
56.2 GHz with its RF tones moved with the LO, and the transistors once at
54.2 GHz, all at typical.

| Run | Ripple, 4.7 to 6.9 GHz |
|---|---|
| model, LO 51.2 GHz | 2.17 dB |
| model, LO 54.2 GHz | 2.12 dB |
| model, LO 56.2 GHz | 2.22 dB |
| transistors, LO 54.2 GHz | 2.38 dB |

At LO 54.2 GHz the model's response differs from the transistors' by 0.22 dB
at most over the twelve tones. Both peak near 6 GHz, where the IF coil and
shunt capacitor resonate at the buffer's input.

## 4. Conversion gain against RF frequency

The model's conversion gain at RF -30 dBm, with the IF held at 5.8 GHz and
the LO moved with the RF, falls from 11.91 dB at 57 GHz to 10.05 dB at 62 GHz
at typical. The transistors' `rx_band` gave 9.79 dB as the least of 57, 60 and
62 GHz in the CI run, against the model's 10.05 dB at 62 GHz.

## 5. Two-tone intermodulation

Two tones at 60.0 and 60.1 GHz give IFs at 5.8 and 5.9 GHz and third-order
products at 5.7 and 6.0 GHz (`benches/rx_im3.sp`, 3 to 13 ns window). The
input IP3 per tone is the worse of the two products.

| Level per tone | Model IIP3 | Transistors' IIP3 |
|---|---|---|
| -40 dBm | -9.37 dBm | |
| -35 dBm | -11.35 dBm | |
| -30 dBm | -13.10 dBm | -14.07 dBm |

At -30 dBm per tone the model reads 0.97 dB above the transistors. The
model's IIP3 moves with the level, because its limiters have a fitted knee
sharper than a cubic, so its third-order products fall faster than 3 dB per
dB below compression. Its IIP3 is therefore only a record at the level it
was taken at, and is not extrapolated.
