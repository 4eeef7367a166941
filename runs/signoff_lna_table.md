Copied by tools/keep.py from `build/signoff/lna/spec/table.md`, made by signoff run signoff/lna.toml in the working tree, after the CI run of runs/ci_times.md had stopped at the receiver's fault check on commit 777f5f3, whose design equals the CI run's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LNA noise figure at 60 GHz from .noise with a 50 ohm source at 290 K, on the extracted cores and bias with the lumped coils outside | at most 6 | 5.4525 | dB | ss_hot | 2.6315 | 5.4525 | met |
