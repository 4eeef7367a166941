# Recorded runs

Each file here was made by a command run on this project's machine (8 cores).
The first cut's files come from the schematic with the cells' estimated wire
loads. From the second stage on, the LNA cores and the bias are drawn, and
the rows are judged on their extracted netlists (capacitance only) while the
mixer and IF buffer stay schematic; each file says which it is. signoff's
tables print "on the schematic" for every row of `signoff/bagnar.toml`,
because the mixer and IF buffer are schematic there, even where the LNA and
bias are extracted.

The files are listed below with the command that made them.

| File | Made by | Contents |
|---|---|---|
| `signoff_extracted_table.md` | `signoff run signoff/bagnar.toml` in the CI run of `ci_times.md` (signoff 1.6c), whole | every row at its worst corner or sample, drawn cells extracted |
| `signoff_extracted_values.csv` | the same run | every figure at every corner and mismatch sample |
| `signoff_lna_table.md` | `signoff run signoff/lna.toml` in the same CI run | the LNA noise row on the extracted cores |
| `ci_times.md` | `bash .ci/run` from a clean clone, then `python3 tools/ci_times.py` on its `report.json` files | CI time, check by check and bench by bench |
| `extracted.md` | the CI run, `signoff sim ... --schematic` and `make wiring` | schematic against extracted and with the drawn wiring, cell areas and wiring capacitance |
| `ci_lna_dc.md` | `grep` of the CI run's `lna_dc` run folders | stage currents and VCE at every corner and mismatch sample of the CI run |
| `crossed_corners.md` | `signoff sim` on a scratch configuration with twelve crossed corners | every block's shortest benches at the crossings |
| `crossed_nf.md` | `signoff sim` on a scratch configuration with twelve crossed corners (`make crossed` after the redraw), and scratch copies of its run decks | LNA noise figure mended at the crossings, attempts not kept, LNA and receiver rows at the five corners |
| `lna_redraw.md` | `make layout` and `signoff sim signoff/bagnar.toml BENCH --corner CORNERS --samples 0` on the extracted cores | LNA cores redrawn to the wiring rules: path report, coils, LNA rows at five corners before and after, receiver gain and P1dB at tt |
| `lna2_shunt_pad.md` | `signoff run signoff/lna.toml`, and `signoff sim signoff/bagnar.toml BENCH --corner tt --samples 0` before and after | lna2_core's output shunt pad held clear of the Metal3 feed (rule M3.e): DRC, LVS and the LNA and receiver figures at tt |
| `wiring.md` | `make wiring` (`tools/wiring.py`) | LNA rows at tt and ss_hot with and without the drawn wiring at the core pins |
| `lna_extracted_tune.md` | `signoff sim signoff/bagnar.toml BENCH --corner CORNER --samples 0` on the extracted cores | LNA retuned for its drawn cores at five corners, receiver gain and P1dB |
| `lna_third_cut.md` | `signoff sim signoff/bagnar.toml BENCH --corner CORNER --samples 0`, and a scratch copy of `rx_p1db` for the stage probe | third LNA cut (upper emitters on their bypass) at five corners, schematic, compression by stage |
| `lna_second_cut.md` | `signoff sim signoff/bagnar.toml BENCH --corner CORNER --samples 0` | second LNA cut, schematic (its emitter coils were later removed) |
| `lna_cap_sweep.md` | `python3 tools/lna_cap_sweep.py` on the third cut, and scratch `lna_noise` decks | S21 with 1 fF on each LNA core node, NF with 3 fF on all, wiring resistance figures |
| `mixer_rfmode.md` | `signoff sim signoff/bagnar.toml down_cg` and scratch decks | the switch on the kit's RF model: convergence attempts, split, gain and IF response |
| `bias_range.md` | `signoff sim` of bias_vce, bias_loop, bias_start and lna_dc, single corners and crossings | bias devices inside the model's range, loop margins, start-up, start-up fault |
| `signoff_schematic_table.md` | `signoff run signoff/bagnar.toml` on the first cut, whole | every row of the first cut, schematic |
| `signoff_schematic_values.csv` | the same run | every figure of the first cut |
| `bench_times.md` | the same run, from its run folders | CPU time of each bench run of the first cut |
| `review_runs.md` | `signoff sim signoff/bagnar.toml BENCH --corner CORNER --samples 0` | the runs that the first design review asks for |
| `nf_estimate.md` | `make nf-estimate`, and scratch copies of `down_cg` and `ifbuf_noise` for its checks | single-sideband receiver NF estimate from measured blocks at tt and ss_hot, image band counted, and its checks |
| `model_records.md` | `make model-records`, `signoff sim signoff/bagnar.toml model_p1db --corner tt` (then a bench of its own) and the five-corner `model` run of `model_interface.md` | the model's input P1dB against the transistors', P1dB at five corners, IF response over the LO band, gain against RF frequency and two-tone IM3, each through the model, and the model bench's time |
| `model_interface.md` | `signoff sim signoff/bagnar.toml model` at five corners, `python3 tools/model_interface.py` on its run folders, and scratch copies of `lna_tone` and `rx_cg` at tt | the model's receiver against the same with its ports at 50 ohm, beside the transistors and their cascaded block gains, and where the transistors lose gain at the interface |
| `model_fault.md` | `make model-fault` and `signoff sim signoff/bagnar.toml model --corner tt` | the model's and the transistors' conversion gain with and without the IF shunt slip |
| `settling.md` | scratch copies of the `rx_cg` run deck, and `signoff sim signoff/bagnar.toml BENCH --corner CORNER --samples 0 -j 1` | the bias drift with the LO on traced to the start-up clamp, the fix, the reference-loop change, the settled read and the receiver figures before and after |
| `meas_checks.md` | `python3 -m pytest tests/test_nf.py tests/test_passives.py` decks | NF measurement and coil Q checks |
