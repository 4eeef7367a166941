# Recorded runs

Each file here was made by a command run on this project's machine (8 cores),
and every figure in it comes from the schematic, with the kit's junction areas
and the cells' estimated wire loads. No layout is drawn yet.

The files are listed below with the command that made them.

| File | Made by | Contents |
|---|---|---|
| `signoff_schematic_table.md` | `signoff run signoff/bagnar.toml` (signoff 1.6c), whole run | every row at its worst corner or sample |
| `signoff_schematic_values.csv` | the same run | every figure at every corner and mismatch sample |
| `bench_times.md` | the same run, from its run folders | CPU time of each bench run |
| `review_runs.md` | `signoff sim signoff/bagnar.toml BENCH --corner CORNER --samples 0` | the runs that the design review asks for |
| `meas_checks.md` | `python3 -m pytest tests/test_nf.py tests/test_passives.py` decks | NF measurement and coil Q checks |
| `bias_range.md` | `signoff sim` of bias_vce, bias_loop, bias_start and lna_dc, single corners and crossings | bias devices inside the model's range, loop margins, start-up, start-up fault |
| `lna_cap_sweep.md` | `python3 tools/lna_cap_sweep.py` on the third cut, and scratch `lna_noise` decks for the wiring on the second | S21 with 1 fF on each LNA core node, NF with 3 fF on all, wiring resistance estimate |
| `lna_second_cut.md` | `signoff sim signoff/bagnar.toml BENCH --corner CORNER --samples 0` | second LNA cut at five corners, kicked transient, receiver gain and P1dB, compression by stage |
| `lna_third_cut.md` | `signoff sim signoff/bagnar.toml BENCH --corner CORNER --samples 0`, and a scratch copy of `rx_p1db` for the stage probe | third LNA cut (upper emitters on their bypass) at five corners, kicked transient, receiver gain and P1dB, compression by stage |
| `lna_extracted_tune.md` | `signoff sim signoff/bagnar.toml BENCH --corner CORNER --samples 0` on the extracted cores | LNA retuned for its drawn cores at five corners, kicked transient, receiver gain and P1dB |
