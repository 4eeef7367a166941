| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain from RF 60 GHz at -30 dBm to IF 5.8 GHz into 50 ohm, LO 54.2 GHz at 0 dBm from 50 ohm, transient on transistors with the extracted LNA | at least -3 | 5.6376 | dB | ss_hot | 5.6376 | 15.249 | met on the schematic |
| least conversion gain of RF 57, 60 and 62 GHz at -30 dBm with LO 51.2, 54.2 and 56.2 GHz at 0 dBm, IF 5.8 GHz into 50 ohm, transient on transistors | at least -3 | 9.6798 | dB | tt | 9.6798 | 9.6798 | met on the schematic |
| input 1 dB compression point of the receiver at 60 GHz, transient on transistors | at least -24 | -23.623 | dBm | tt | -23.623 | -23.623 | met on the schematic |
| DC power of the whole front end from the supply, idle, from a transient | at most 40 | 20.742 | mW | tt | 20.742 | 20.742 | met on the schematic |
| LNA S21 peak less its least value across 57 to 62 GHz, extracted | at most 3 | 2.7752 | dB | ss_cold | 1.4457 | 2.7752 | met on the schematic |
| largest LNA S11 across 57 to 62 GHz, extracted | at most -8 | -9.8045 | dB | tt | -11.129 | -9.8045 | met on the schematic |
| LNA noise figure at 60 GHz from .noise with a 50 ohm source at 290 K, extracted | at most 6 | 5.3809 | dB | ss_hot | 2.549 | 5.3809 | met on the schematic |
| LNA noise figure at 60 GHz, typical, extracted | at most 4.5 | 3.6815 | dB | tt | 3.6815 | 3.6815 | met on the schematic (stretch) |
| least mu stability factor of the LNA (Rollett mu in the specification) from 1 to 120 GHz; above 1 is unconditionally stable | at least 1 | 1.1655 |  | ss_cold | 1.1655 | 1.1675 | met on the schematic |
| least collector-emitter voltage of the four stacked LNA devices | at least 1.1 | 1.1616 | V | ss_hot | 1.1616 | 1.26 | met on the schematic |
| largest collector-emitter voltage of the four stacked LNA devices, below breakdown | at most 1.3 | 1.2716 | V | ff_hot | 1.1659 | 1.2716 | met on the schematic |
| least collector-emitter voltage of the stacked LNA devices, every mismatch sample | at least 1.1 | 1.1655 | V | tt sample 23 | 1.1655 | 1.2152 | met on the schematic |
| largest collector-emitter voltage of the stacked LNA devices, every mismatch sample | at most 1.3 | 1.2639 | V | tt sample 23 | 1.2135 | 1.2639 | met on the schematic |
| LNA supply current of both stages under mismatch, reported; the bias is untrimmed and the specification bounds no spread | at most 0.1 | 0.1136 |  | tt, sigma/mean of 30 samples | 0.1136 | 0.1136 | missed on the schematic (stretch) |
| least LNA stage current after the supply ramps from zero in 1 us and in 100 us; the self-biased core must leave its zero-current state | at least 1.5 | 2.6319 | mA | ss_cold | 2.6319 | 3.5873 | met on the schematic |
| least LNA stage current after both supply ramps, every mismatch sample | at least 1.5 | 2.5051 | mA | tt sample 18 | 2.5051 | 4.1664 | met on the schematic |
| least phase margin of the bias feedback loops (beta helpers and the upper-base buffer), from loop gain in .ac | at least 45 | 68.428 | deg | ff_hot | 68.428 | 74.696 | met on the schematic |
| magnitude of the Verilog-A model's conversion gain at 60 GHz less the transistors', model fitted from block benches at the same corner | at most 1 | 0.17981 | dB | ff_cold | 0.023477 | 0.17981 | met on the schematic |
| IF response peak less its least value from 4.7 to 6.9 GHz, from the model | at most 3 | 3.6963 | dB | ss_hot | 2.0188 | 3.6963 | missed on the schematic (stretch) |
| least decay of any inner LNA node 2 ns after a 2 mA, 2 ps current kick into it, whole LNA with bias, ports in 50 ohm, transient on transistors | at least 20 | 21.58 | dB | ss_cold | 21.58 | 23.085 | met on the schematic |
| magnitude of the Verilog-A model's input P1dB at 60 GHz less the transistors' rx_p1db, model fitted from block benches at typical | at most 1 | 0.63211 | dB | tt | 0.63211 | 0.63211 | met on the schematic |
