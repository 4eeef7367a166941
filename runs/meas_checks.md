# Measurement checks

The noise figure measurement and the coil model were checked against circuits whose answer is known in closed form. Both checks run ngspice 45 on decks in `tests/cases/` with ideal elements only, so no PDK corner enters. The same decks and commands run in the test suite (`tests/test_nf.py`, `tests/test_passives.py`), and the figures below were printed by the commands named in each section, in the scratch folder `build/work/meas/checks`.

## 1. Noise figure of a 3 dB attenuator

`tests/cases/nf_attenuator.sp` is a matched 3 dB resistive pi attenuator (292.402 ohm shunt, 17.615 ohm series) between a 50 ohm source and a noiseless 50 ohm load (`noisy=0`). A matched attenuator of loss L at temperature T has F = 1 + (L - 1) T / 290. The deck sets the circuit temperature and holds the source resistor at 290 K by `alter @rs[dtemp] = 16.85 - @rs[temp]` after an operating point. Each case was measured by

```
ngspice -b tests/cases/nf_attenuator.sp
python3 -m meas.nf --column inoise_spectrum --freq 60e9 --rs 50 FILE
```

The table below gives the printed `nf_db` of each case against the closed form.

| Case | Attenuator | Source | Closed form (dB) | nf_db (dB) |
|---|---|---|---|---|
| `nf_attenuator_290k.txt` | 290 K | 290 K | 3.000 | 3 |
| `nf_attenuator_85c.txt` | 85 C | 290 K | 3.481 | 3.48139 |
| `nf_source_85c.txt` | 85 C | 85 C, not held | 3.917 | 3.91667 |
| `nf_source_temp.txt` | 85 C | instance `temp=16.85` | 3.659 (source at 317 K) | 3.65909 |

The test holds the first two cases within 0.02 dB of 3.0 dB and 3.49 dB, and requires the third to read more than 0.4 dB above the second, so a source left at the corner temperature is caught.

## 2. Source temperature in ngspice 45

The last case shows a trap. In ngspice 45 a resistor's instance `temp` sets its resistance at that temperature, but its thermal noise is made as if TNOM were added once more (27 K at the default TNOM of 27 C), whatever the circuit temperature. `dtemp` is added to the circuit temperature and gives the right noise. A bench that must hold its source at 290 K at every corner should therefore use the `alter` line of section 1 after an `op`, because `@rs[temp]` reads 0 K until an analysis has run. That sequence gave a noise temperature of 16.85 C at `.temp` -20, 27 and 85 in scratch runs of a 50 ohm source into a noiseless load, and the same line without the `op` gave 375 C at 85 C (those decks were not kept).

## 3. Coil quality factor

`tests/cases/coil_q.sp` drives the `coil` of `cells/passives.sp` (l = 100 pH) from a 1 A AC current source, so v(a) is its impedance and Q = Im Z / Re Z. The figures were computed by

```
ngspice -b tests/cases/coil_q.sp
python3 -c "from meas import wrdata; t = wrdata.read('coil_q.txt'); z = t.complex('v(a)'); print(t.scale, z.imag / z.real)"
```

The table below compares them with the model's design values.

| Frequency | Q | Required |
|---|---|---|
| 5.8 GHz | 9.94903 | 9 to 11 |
| 60 GHz | 15.0037 | 15 |

## 4. Test suite

`python3 -m pytest -q tests --basetemp build/work/meas/pytest` gave 119 passed in 20 s. The suite covers `meas/`, `budget/cascade.py` and the coil model, and the decks it runs need only ngspice.
