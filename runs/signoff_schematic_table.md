| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain from RF 60 GHz at -30 dBm to IF 5.8 GHz into 50 ohm, LO 54.2 GHz at 0 dBm from 50 ohm, transient on transistors with the extracted LNA | at least -3 | 9.2241 | dB | ss_hot | 9.2241 | 19.463 | met on the schematic |
| least conversion gain of RF 57, 60 and 62 GHz at -30 dBm with LO 51.2, 54.2 and 56.2 GHz at 0 dBm, IF 5.8 GHz into 50 ohm, transient on transistors | at least -3 | 14.167 | dB | tt | 14.167 | 14.167 | met on the schematic |
| input 1 dB compression point of the receiver at 60 GHz, transient on transistors | at least -24 | -22.893 | dBm | tt | -22.893 | -22.893 | met on the schematic |
| DC power of the whole front end from the supply, idle, from a transient | at most 40 | 20.812 | mW | tt | 20.812 | 20.812 | met on the schematic |
| LNA S21 peak less its least value across 57 to 62 GHz, extracted | at most 3 | 1.2054 | dB | ss_cold | 0.27748 | 1.2054 | met on the schematic |
| largest LNA S11 across 57 to 62 GHz, extracted | at most -8 | -11.28 | dB | ff_cold | -17.529 | -11.28 | met on the schematic |
| LNA noise figure at 60 GHz from .noise with a 50 ohm source at 290 K, extracted | at most 6 | 5.517 | dB | ss_hot | 2.6673 | 5.517 | met on the schematic |
| LNA noise figure at 60 GHz, typical, extracted | at most 4.5 | 3.8285 | dB | tt | 3.8285 | 3.8285 | met on the schematic (stretch) |
| least mu stability factor of the LNA (Rollett mu in the specification) from 1 to 120 GHz; above 1 is unconditionally stable | at least 1 | 1.048 |  | ff_hot | 1.048 | 1.0518 | met on the schematic |
| least collector-emitter voltage of the four stacked LNA devices | at least 1.1 | 1.1591 | V | ss_hot | 1.1591 | 1.2651 | met on the schematic |
| largest collector-emitter voltage of the four stacked LNA devices, below breakdown | at most 1.3 | 1.2685 | V | ff_cold | 1.1683 | 1.2685 | met on the schematic |
| least collector-emitter voltage of the stacked LNA devices, every mismatch sample | at least 1.1 | 1.1765 | V | tt sample 6 | 1.1765 | 1.2124 | met on the schematic |
| largest collector-emitter voltage of the stacked LNA devices, every mismatch sample | at most 1.3 | 1.2494 | V | tt sample 12 | 1.2195 | 1.2494 | met on the schematic |
| LNA supply current of both stages under mismatch, reported; the bias is untrimmed and the specification bounds no spread | at most 0.1 | 0.073917 |  | tt, sigma/mean of 30 samples | 0.073917 | 0.073917 | met on the schematic (stretch) |
| least LNA stage current after the supply ramps from zero in 1 us and in 100 us; the self-biased core must leave its zero-current state | at least 1.5 | 2.8463 | mA | ss_cold | 2.8463 | 3.5113 | met on the schematic |
| least LNA stage current after both supply ramps, every mismatch sample | at least 1.5 | 2.293 | mA | tt sample 7 | 2.293 | 3.3692 | met on the schematic |
| least phase margin of the bias feedback loops (beta helpers and the upper-base buffer), from loop gain in .ac | at least 45 | 68.31 | deg | ff_hot | 68.31 | 74.726 | met on the schematic |
| magnitude of the Verilog-A model's conversion gain at 60 GHz less the transistors', model fitted from block benches at the same corner | at most 1 |  | dB |  |  |  | not measured |
| IF response peak less its least value from 4.7 to 6.9 GHz, from the model | at most 3 |  | dB |  |  |  | not measured (stretch) |
