Copied by tools/keep.py from `build/signoff/bagnar/spec/table.md`, made by signoff run signoff/bagnar.toml in the clean-clone CI run of runs/ci_times.md (commit 9223747).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain from RF 60 GHz at -30 dBm to IF 5.8 GHz into 50 ohm, LO 54.2 GHz at 0 dBm from 50 ohm, transient on transistors with the extracted LNA | at least -3 | 5.9825 | dB | ss_hot | 5.9825 | 14.531 | met on the schematic |
| least conversion gain of RF 57, 60 and 62 GHz at -30 dBm with LO 51.2, 54.2 and 56.2 GHz at 0 dBm, IF 5.8 GHz into 50 ohm, transient on transistors | at least -3 | 9.645 | dB | tt | 9.645 | 9.645 | met on the schematic |
| input 1 dB compression point of the receiver at 60 GHz, transient on transistors | at least -24 | -22.817 | dBm | tt | -22.817 | -22.817 | met on the schematic |
| DC power of the whole front end from the supply, idle, from a transient | at most 40 | 20.9 | mW | tt | 20.9 | 20.9 | met on the schematic |
| LNA S21 peak less its least value across 57 to 62 GHz, extracted | at most 3 | 2.0927 | dB | ss_cold | 0.77312 | 2.0927 | met |
| largest LNA S11 across 57 to 62 GHz, extracted | at most -8 | -9.684 | dB | tt | -11.158 | -9.684 | met |
| LNA noise figure at 60 GHz from .noise with a 50 ohm source at 290 K, extracted | at most 6 | 5.4525 | dB | ss_hot | 2.6315 | 5.4525 | met |
| LNA noise figure at 60 GHz, typical, extracted | at most 4.5 | 3.7939 | dB | tt | 3.7939 | 3.7939 | met (stretch) |
| least mu stability factor of the LNA (Rollett mu in the specification) from 1 to 120 GHz; above 1 is unconditionally stable | at least 1 | 1.1655 |  | ss_cold | 1.1655 | 1.1675 | met |
| least collector-emitter voltage of the four stacked LNA devices | at least 1.1 | 1.1629 | V | ss_hot | 1.1629 | 1.2606 | met on the schematic |
| largest collector-emitter voltage of the four stacked LNA devices, below breakdown | at most 1.3 | 1.2719 | V | ff_hot | 1.1659 | 1.2719 | met on the schematic |
| least collector-emitter voltage of the stacked LNA devices, every mismatch sample | at least 1.1 | 1.1844 | V | tt sample 19 | 1.1844 | 1.2156 | met on the schematic |
| largest collector-emitter voltage of the stacked LNA devices, every mismatch sample | at most 1.3 | 1.2455 | V | tt sample 29 | 1.2167 | 1.2455 | met on the schematic |
| LNA supply current of both stages under mismatch, reported; the bias is untrimmed and the specification bounds no spread | at most 0.1 | 0.10048 |  | tt, sigma/mean of 30 samples | 0.10048 | 0.10048 | missed on the schematic (stretch) |
| least LNA stage current after the supply ramps from zero in 1 us and in 100 us; the self-biased core must leave its zero-current state | at least 1.5 | 2.6735 | mA | ss_cold | 2.6735 | 3.6668 | met on the schematic |
| least LNA stage current after both supply ramps, every mismatch sample | at least 1.5 | 2.517 | mA | tt sample 29 | 2.517 | 3.7621 | met on the schematic |
| least phase margin of the bias feedback loops (beta helpers and the upper-base buffer), from loop gain in .ac | at least 45 | 68.92 | deg | ff_hot | 68.92 | 77.325 | met on the schematic |
| magnitude of the Verilog-A model's conversion gain at 60 GHz less the transistors', model fitted from block benches at the same corner | at most 1 | 0.38096 | dB | ff_cold | 0.25935 | 0.38096 | met on the schematic |
| IF response peak less its least value from 4.7 to 6.9 GHz, from the model | at most 3 | 3.6577 | dB | ss_hot | 2.1124 | 3.6577 | missed on the schematic (stretch) |
| least decay of any inner LNA node 2 ns after a 2 mA, 2 ps current kick into it, whole LNA with bias, ports in 50 ohm, transient on transistors | at least 20 | 21.342 | dB | ss_hot | 21.342 | 25.254 | met on the schematic |
| magnitude of the Verilog-A model's input P1dB at 60 GHz less the transistors' rx_p1db, model fitted from block benches at typical | at most 1 | 0.31392 | dB | tt | 0.31392 | 0.31392 | met on the schematic |
