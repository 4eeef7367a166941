# Settling of the receiver bias

## 1. Cause

The receiver's bias drifted for about 30 ns after the start of every fine
transient, with the LO on or off. The drift came from the start-up clamp
xqoff of the bias core, not from the LO. Once the core ran, xqoff held the
node `start` at 11 mV with its base on the core's base line `base`, so it sat
in deep saturation (VBE 0.786 V, VBC 0.777 V, forced beta 43). In ngspice's
VBIC model this saturated device does not start the transient from its
operating point. At the first time step its base current jumped from
0.24 uA to 19.6 uA and then settled near 5 uA, and part of that error stayed
with every further step, so it acted as a load on `base` that grew with the
number of steps per nanosecond. The core current fell 6 % within 10 ns
(`core_e` from 57.5 to 54.2 mV). Every PTAT copy of the core followed: the LNA
references through the helper loops, whose 4.4 pF reference capacitors set
the slow time constant near 20 ns, the IF buffer's sink through `buf_c`, and
the mixer gate through the replica on `iref_mix`.

| Item | Finding |
|---|---|
| Node | `base`, the core's base line, loaded by xqoff's base; `start` rose from 11 to 16 mV |
| Path | xqoff's saturated base current in the simulator, with no LO needed |
| Fast part | the core current, about 3 ns |
| Slow part | the LNA reference helper loops (xcr1, xcr2, 4.4 pF), about 15 to 20 ns, and the IF buffer's reference |
| LO | moves the mixer gate by 2.6 mV (5 ns, through the 5 kohm replica feed) and vbu by under 1 mV |

Because the error grew with the number of time steps, the idle DC power row
(`rx_dc`, 1 ns steps) never saw it, and the conversion gain read in the 3 to
8 ns window sat nearer the true operating point than the 10.56 dB that the
drift tended to.

## 2. Runs

Every run below is a scratch copy of the run deck that
`signoff sim signoff/bagnar.toml rx_cg --corner tt` wrote at commit 67495b5,
with its sources and control section changed (LO and RF amplitude, stop time,
step cap, saved vectors) and run as `ngspice -b NAME.sp` in
`build/settle/`. The LNA cores and the bias are therefore extracted
(capacitance only) and the mixer and IF buffer are schematic. The runs of
sections 3 and 4 use that extracted bias with xrsu, xqsu and xqoff edited in
the netlist as in section 3, and the `xcr_` runs also have xcr1 and xcr2 cut
as in section 4. The supply current and the bias nodes are means over 5 ns windows, which hold
whole periods of every tone. The stop time is 30 ns and the step cap 0.5 ps
unless the table says otherwise.

The table below gives the runs that located the cause.

| Run | LO | RF | Step cap | Supply current, 0-5 / 25-30 ns (mA) | Gain, 3-8 / 18-23 / 25-30 ns (dB) |
|---|---|---|---|---|---|
| `lo_on` | 0 dBm | -30 dBm | 0.5 ps | 8.288 / 7.829 | 10.958 / 10.747 / 10.699 |
| `lo_off` | off | -30 dBm | 0.5 ps | 8.289 / 7.829 | no tone |
| `idle_fine` | off | off | 0.5 ps | 8.266 / 7.804 | |
| `idle_coarse` | off | off | 100 ps | 8.297 / 8.294 | |
| `idle_long`, 2 us | off | off | 1 ns | 8.297 / 8.297 | |

Against the operating point's 8.297 mA, the supply current 4 to 5 ns into an
idle run had fallen by the amounts below, which scale with the number of
steps and not with time.

| Run, 5 ns, idle | Change | Supply current at 4-5 ns (mA) |
|---|---|---|
| `v_def` | step cap 0.5 ps | 8.230 |
| `v_5p` | step cap 5 ps | 8.288 |
| `v_50p` | step cap 50 ps | 8.296 |
| `v_gear` | gear integration | 8.243 |
| `v_noselft` | no self-heating in any npn13G2 | 7.684 (from 7.746) |
| `v_nooff` | xqoff removed | 10.389, flat (start-up left injecting) |
| `v_ib`, 2 ns | xqoff's base current saved | 0.24 uA at the operating point, 19.6 uA at the first step, 0.6 uA at 2 ns |
| `v_rel` | reltol 1e-5 | stopped at 5 fs, "timestep too small", trouble with xqoff |

The same xqoff is the device that stopped the first transient step of
`down_cg` at the default trtol (`runs/mixer_rfmode.md`).

## 3. Start-up without a saturated clamp

The start-up branch now uses two sg13_hv_pmos devices. While the core is
off, xrsu (247 kohm) holds `start` at ground and xmsu (1 um by 1 um) feeds
about 80 uA into the base line through xrsue. Once the core runs, its copy
xmoff (6.4 um by 1 um, gate on the mirror's `gate`) lifts `start` to
2.41 V, so xmsu has 88 mV of VSG and is off. xmoff then rests in triode,
where a MOS stores no charge that a transient could release. Both devices are
drawn in the bias cell, the npn13G2 pair is gone, and no bias device is now
exempt from the model's range.

The table below gives the checks of this change.

| Check | Command | Result |
|---|---|---|
| Idle, 5 ns, PMOS start-up (`p_idle`) | scratch deck | 8.3116 to 8.3115 mA |
| LO on, RF -30 dBm (`lo_on_fix`) | scratch deck | 8.334 / 8.336 / 8.335 / 8.334 mA at 0-5, 3-8, 18-23, 25-30 ns; gain 11.012 / 11.011 / 11.010 dB |
| Start-up at tt | `signoff sim signoff/bagnar.toml bias_start --corner tt --samples 0` | 3.067 mA (at least 1.5) |
| Start-up at the other corners, with the 1.1 pF capacitors of section 4 | the same with `--corner ss_cold,ss_hot,ff_cold,ff_hot` | 2.636 mA at ss_cold to 3.597 mA at ff_hot |
| Stacked VCE, with the 1.1 pF capacitors | `signoff sim signoff/bagnar.toml lna_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` | 1.161 V (ss_hot) to 1.271 V (ff_hot) |
| Start-up fault | the same in a copy with `tests/faults/startup_clamp.patch` and `make layout` | 1.2e-9 mA, row missed, so the fault is caught |
| Layout | `signoff run signoff/lna.toml --only drc,lvs` | DRC and LVS pass, bias 90974 um2 |

With the LO on and the bias fixed, the LO alone still moves two bias nodes
by small amounts: the mixer gate rises 2.6 mV with a 5 ns time constant, as
the gate's nonlinear capacitance settles against the 5 kohm replica feed, and
vbu falls 0.8 mV over 25 ns, as stage 2's upper device rectifies the 105 mV
of LO at the LNA output. Together they move the gain by 0.002 dB.

## 4. Reference loops near compression

Near compression the LNA itself shifts its bias. Stage 2's current fell
45 uA at -20 dBm and vbu sagged by up to 17 mV at -14 dBm, and the helper
loops restored vbl with the 4.4 pF reference capacitors' 15 to 20 ns. A
20 uA load step on vbu and a 5 uA step on vbl2 in an idle receiver
(`step0`, a deck of `cells/rx.sp` with two current steps, 20 ps steps,
schematic bias) took vbl2 about 40 ns to recover. With
xcr1 and xcr2 cut to 1.1 pF (`stepD`) vbl2 recovered in about 8 ns. The
bias loops' phase margin at the five corners then reads 68.4 to 74.7 deg
(vbl loops 79.1 to 87.4 deg), from `signoff sim signoff/bagnar.toml bias_loop
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`.

The table below gives the check of each level with the settled read of
section 5 (earliest window 3 ns), from 60 ns scratch runs.

| Run | RF | Reference capacitors | Shortest run that passes | Gain at 43-48 ns (dB) | Slowest time constant (ns) |
|---|---|---|---|---|---|
| `long_m20` | -20 dBm | 4.4 pF | 48 ns | 8.975 | 18.6 |
| `xcr_m20` | -20 dBm | 1.1 pF | 18 ns | 8.970 | 3.9 |
| `xcr_m23` | -23 dBm | 1.1 pF | 18 ns | 10.087 | 4.5 |
| `long_m14` | -14 dBm | 4.4 pF | none within 60 ns | 4.392, still falling | over 70 |

At -14 dBm (6.6 dB compressed) the gain follows vbu, whose loop recovers
from a base-current step with a tail of over 40 ns. That level and -17 dBm
lie beyond the 1 dB point, which the sweep brackets by -23 and -20 dBm, so
`rx_p1db` now stops at -20 dBm.

## 5. Settled read

`meas.cg` and `meas.p1db` read each gain through `meas/settle.py`. The gain
is read in the window given by `--start` and `--stop` and compared with the
window of the same length at `--earliest`. The run's slowest time constant
is fitted to sliding 5 ns means of each `--bias` vector (the supply current)
and to the sliding gain itself, from `--earliest` to `--start`, over the
whole span and over its later half. A vector whose fitted excursion is under
0.1 % of its mean, or a gain under 0.01 dB, counts as still. The two windows
must lie at least twice that time constant apart and agree within 0.05 dB,
or the measurement fails. The signed design's drift took the supply current
5 % and the gain 0.4 dB down, so 0.1 % of supply current is worth about
0.01 dB.

Each bench's windows are listed below.

| Bench | Run | Read | Reference | Bias vector |
|---|---|---|---|---|
| `rx_cg` | 18 ns | 13 to 18 ns | 3 to 8 ns | i(vdd) |
| `rx_band` | 3 x 18 ns | 13 to 18 ns | 3 to 8 ns | i(vdd) |
| `rx_p1db` | 5 x 18 ns | 13 to 18 ns | 3 to 8 ns | i(vdd) |
| `down_cg` | 18 ns | 13 to 18 ns | 3 to 8 ns | i(vdd) |

A first cut read `rx_cg`, `rx_band` and `down_cg` from 8 to 13 ns. At ff_hot
the gain then moved 0.007 dB over the span with a fitted excursion of
0.0101 dB and a time constant of 4.35 ns, which asks for 8.7 ns between the
windows, so the check failed and the runs were lengthened to 18 ns
(`build/signoff/cg5`). The other four corners read no time constant there.

On the signed design's `lo_on` run the check fails whatever the windows: with
the 3 to 8 ns reference it reads a 20 ns time constant and asks for 40 ns
between the windows.

## 6. Figures before and after

"Before" is the signed design read in the 3 to 8 ns window, from the CI run
of `runs/ci_times.md` (`runs/signoff_extracted_values.csv`). "After" is this
branch, from `signoff sim signoff/bagnar.toml BENCH --corner CORNER
--samples 0 -j 1`, with the LNA cores and the bias extracted and the mixer and
buffer schematic. The wall times were taken while other simulations shared the
machine, so they read longer than the CPU time.

The table below gives each figure before and after.

| Figure | Bench | Corner | Before (dB or dBm) | After (dB or dBm) | Windows differ (dB) |
|---|---|---|---|---|---|
| Conversion gain, RF -30 dBm | `rx_cg` | tt | 10.958 | 11.010 | -0.001 |
| | | ss_cold | 9.392 | 9.443 | +0.002 |
| | | ss_hot | 5.638 | 5.692 | -0.001 |
| | | ff_cold | 15.249 | 15.284 | -0.005 |
| | | ff_hot | 11.471 | 11.505 | -0.009 |
| Conversion gain at 57, 60, 62 GHz | `rx_band` | tt | 9.680 (least) | 12.363, 11.010, 9.729 | +0.000, -0.001, -0.002 |
| Input P1dB | `rx_p1db` | tt | -23.62 | -23.61 | see below |
| Downconverter gain, RF -20 dBm | `down_cg` | tt | -2.28 (`runs/nf_estimate.md`) | -2.283 | -0.002 |
| Mixer gate peak | `down_cg` | tt | | 1.111 V | |
| DC power | `rx_dc` | tt | 20.742 mW | 20.779 mW | |

No run read a time constant above the floors of section 5 except the two
top levels of `rx_p1db`. The settled gains sit 0.03 to 0.05 dB above the
signed design's, because its 3 to 8 ns window already held part of the drift.

The compression sweep at tt reads as follows.

| RF (dBm) | -40 | -30 | -26 | -23 | -20 |
|---|---|---|---|---|---|
| Gain (dB) | 11.206 | 11.010 | 10.670 | 10.088 | 8.972 |
| Windows differ (dB) | -0.002 | -0.001 | -0.001 | -0.006 | -0.026 |
| Slowest time constant (ns) | | | | 4.5 | 3.9 |

The input P1dB of -23.61 dBm meets the specification's -24 dBm with 0.39 dB
to spare and misses the design aim of -23 dBm by 0.61 dB. The settled read
moved it by 0.01 dB, so the aim was missed before as well. Stage 1's upper
device (Qb1) compresses first (`runs/lna_third_cut.md`). This branch did not
repeat that probe.

The wall times below were taken with `/usr/bin/time` while the other
worktrees' simulations shared the machine, so they read longer than on an
idle machine. The CI column comes from `runs/ci_times.md`.

| Bench | Runs | Simulated per run (ns) | Wall time, CI before (s) | Wall time after (s) |
|---|---|---|---|---|
| `rx_cg` | 5 | 8, now 18 | 242 | 1021 |
| `rx_band` | 1 (3 transients) | 8, now 18 | 157 | 578 |
| `rx_p1db` | 1 (7, now 5 transients) | 8, now 18 | 407 | 978 |
| `down_cg` | 1 | 8, now 18 | | 209 |

On a quieter machine `rx_cg` at tt took 185 s of CPU for its 18 ns
(`/usr/bin/time` over `signoff sim signoff/bagnar.toml rx_cg --corner tt
--samples 0 -j 1`), where the signed 8 ns deck had taken 98 s in the first run
of this branch, extraction included in both. Scaled from the CI's figures,
`rx_cg` grows from 242 to about 460 s, `rx_band` from 157 to about 300 s and
`rx_p1db` from 407 to about 650 s (90 ns of transients against 56 ns). The
`model` and `model_p1db` benches simulate the same decks on the transistors,
which adds about 270 and 250 s. In all the settled reads cost about
19 CPU-minutes more per CI run.

## 7. Open items

The vbu loop recovers from a base-current step with a tail of over 40 ns
(`step0`, still 16 mV low 75 ns after a 20 uA step). Cutting its Miller
capacitor to 1.3 pF and its pair's degeneration to 2.5 kohm (`stepC`) brought
it back within about 50 ns, which is not yet enough. It moves the gain
only beyond the 1 dB point, but a faster loop would let the sweep reach
-14 dBm again. The IF buffer's input coupling (2.5 pF against the 8 kohm base
divider) moves its base by about 3 mV with a 19 ns time constant at -20 dBm,
with no visible effect on the gain.
