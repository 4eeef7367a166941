| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LNA noise figure at 60 GHz from .noise with a 50 ohm source at 290 K, on the extracted cores and bias with the lumped coils outside | at most 6 | 5.3809 | dB | ss_hot | 2.549 | 5.3809 | met |
