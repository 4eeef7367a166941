# LNA noise figure at the crossed corners

Stage 1's interstage rppd (`xrca` in `lna1_core`, Qa1's collector to Qb1's
emitter) was raised from 500 ohm to 1.42 kohm, and stage 2's output shunt
(`xrout` in `lna2_core`) was lowered from 70 to 52 ohm to take back the gain
that this adds. No coil or line in `cells/lna.sp` changed. The LNA's NF is
now 5.84 dB at the worst crossing (ss_pfast_hot, slow transistors with fast
passives at 85 C), against 6.29 dB before and the 6 dB limit, and every
other row still holds at the five locked corners.

The LNA cores and the bias are the drawn cells, extracted (capacitance only,
`build/gds` from `make layout`), and the mixer and IF buffer are schematic,
so `signoff sim` prints its rows as "on the schematic". The crossings are
those of Crossed corners, section 1, added as `[[corner]]` tables
to a scratch configuration (`build/xnf/crossed.toml`) that includes
`signoff/bagnar.toml`. Unless a section names another run, each figure was
printed by

    signoff sim build/xnf/crossed.toml BENCHES --corner CORNERS --samples 0 -j 1 --out build/xnf/DIR

with `DIR` `base` and `base_k` before the change and `c1` and `c1_k` after
it, and `rx_p1db` in `base_p1` and `c1_p1`. After the change `make layout`
was run and `signoff run signoff/lna.toml --only drc,lvs,pex` passed (zero
DRC errors, LVS match and extraction on all three cells).

## 1. Cause

At ss_pfast_hot the LNA's S21 at 60 GHz was 7.09 dB against 8.73 dB at
ss_hot. Stage 2's devices and resistors then add more noise referred to the
input, and Qa1, Qb1 and the source share the rest much as at ss_hot. Moving
ss_hot's passives to the fast corner one at a time showed where the loss
comes from.

| Change from ss_hot | NF (dB) | S21 at 60 GHz (dB) |
|---|---|---|
| none | 5.69 | 8.73 |
| res bcs | 5.95 | 8.02 |
| cap bcs | 6.02 | 7.72 |
| res and cap bcs | 6.31 | 6.98 |
| supply 2.5 V | 5.67 | 8.85 |

These figures come from scratch copies of the `base` run decks with the
corner's `.lib` lines edited, run by ngspice in the same way. About half of
the loss is the rppd corner. The de-Q resistors set how much of each tank's
current is lost, so a 10 % lower sheet resistance takes gain from every stage.
The other half is the MIM corner, which shrinks the coupling and output
capacitors (45, 30, 60 and 75 fF) by 10 %.

## 2. Change

The table below lists both changed values. Each was changed in the cell's
netlist and in its device tuple in `layout/cores.py`. `lna2_core` grew from
13,398 to 13,550 um2 (`CELL.area_um2`), and `lna1_core` kept its 14,250 um2.

| Instance | Was | Now | Reason |
|---|---|---|---|
| `xrca` (lna1_core) | 500 ohm (w=2u, l=3.58u) | 1.42 kohm (w=1u, l=5.26u) | more of Qa1's current reaches Qb1, and less gain moves with the rppd corner |
| `xrout` (lna2_core) | 70 ohm (w=4u, l=0.81u) | 52 ohm (w=5.4u, l=0.81u) | S21 at tt back to 13.65 dB, at almost no cost in NF |

The first stage's tank resistor was the most effective of the nine rppd in
the cores. Raised by 20 %, each was tried at tt and ss_pfast_hot. `xrca` in
stage 1 gave -0.12 dB of NF at ss_pfast_hot for +0.22 dB of S21 at tt,
while the coils gave about -0.23 dB of NF for each dB of S21 at tt. The output
shunt acts after every device, so it changes S21 at all corners but the NF
by only 0.05 dB for each dB of S21.

## 3. LNA at the crossings and the locked corners

The table gives `lna_noise` before (`base`) and after (`c1`) the change, and
`lna_sp` after it. The limits are 6 dB of NF, 3 dB of ripple, -8 dB of S11
and mu above 1. The least mu sits at 1 GHz at every corner.

| Corner | NF before (dB) | NF after (dB) | Ripple (dB) | S11 (dB) | mu |
|---|---|---|---|---|---|
| tt | 3.91 | 3.68 | 2.24 | -9.80 | 1.166 |
| ss_cold | 4.05 | 3.83 | 2.78 | -9.93 | 1.165 |
| ss_hot | 5.69 | 5.38 | 2.72 | -11.13 | 1.166 |
| ff_cold | 2.70 | 2.55 | 1.45 | -10.09 | 1.167 |
| ff_hot | 3.88 | 3.64 | 1.52 | -10.20 | 1.168 |
| ff_hot_lv | 3.90 | 3.65 | 1.57 | -10.13 | 1.168 |
| ff_cold_lv | 2.71 | 2.56 | 1.49 | -10.01 | 1.167 |
| ss_cold_hv | 4.03 | 3.81 | 2.75 | -9.91 | 1.165 |
| ss_hot_hv | 5.65 | 5.34 | 2.69 | -11.10 | 1.166 |
| ff_pslow_cold | 2.51 | 2.40 | 2.33 | -9.17 | 1.165 |
| ff_pslow_hot | 3.59 | 3.43 | 2.38 | -9.70 | 1.166 |
| ss_pfast_cold | 4.48 | 4.15 | 2.09 | -9.76 | 1.167 |
| ss_pfast_hot | 6.29 | 5.84 | 2.09 | -10.91 | 1.168 |
| mos_ss_hbt_ff_cold | 2.59 | 2.47 | 1.92 | -9.50 | 1.166 |
| mos_ss_hbt_ff_hot | 3.72 | 3.52 | 1.98 | -9.82 | 1.167 |
| mos_ff_hbt_ss_cold | 4.22 | 3.96 | 2.46 | -9.78 | 1.166 |
| mos_ff_hbt_ss_hot | 5.92 | 5.56 | 2.43 | -10.95 | 1.167 |

The NF before the change reads 6.29 dB at ss_pfast_hot, where Crossed
corners gave 6.34 dB, because Qa's base and emitter leads were drawn after
those runs.

The table below gives the figures at the locked corners that moved, before
and after the change.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 at 60 GHz, before (dB) | 13.64 | 11.71 | 8.73 | 18.17 | 15.17 |
| S21 at 60 GHz, after (dB) | 13.65 | 11.62 | 8.65 | 18.26 | 15.31 |
| Ripple, before (dB) | 1.92 | 2.48 | 2.45 | 1.17 | 1.24 |
| S11 worst, before (dB) | -12.08 | -11.94 | -13.04 | -12.69 | -12.80 |
| mu least, before | 1.163 | 1.162 | 1.162 | 1.163 | 1.164 |
| Kicked node decay, least, after (dB) | 22.76 | 21.58 | 21.86 | 23.04 | 23.09 |

`lna_kick` moved by at most 0.01 dB at its least node (a bias feed, `nla`
or `nlb`), and `s1_ca`, whose tank `xrca` damps, still falls 45.5 dB or
more in 2 ns. `lna_dc` read the same VCE (1.162 to 1.272 V) and stage
currents as before.

Ripple and S11 gave up part of their margin, because Qa1's tank is less
damped and its input impedance follows it. The least margins are now 0.22 dB
of ripple at ss_cold and 0.83 dB of S11 at ff_pslow_cold.

## 4. Receiver

`rx_cg` gave 10.96 dB at tt and 5.64 dB at ss_hot, against 10.98 and
5.72 dB before (row at least -3 dB). `rx_p1db` at tt gave an input P1dB of
-23.62 dBm, against -22.74 dBm before (row at least -24 dBm). Its gains at
the seven levels are given below.

| RF level (dBm) | -40 | -30 | -26 | -23 | -20 | -17 | -14 |
|---|---|---|---|---|---|---|---|
| Gain before (dB) | 11.14 | 10.98 | 10.69 | 10.22 | 9.32 | 7.63 | 5.23 |
| Gain after (dB) | 11.16 | 10.96 | 10.61 | 10.04 | 8.95 | 6.95 | 4.41 |

The small-signal gain did not move. `xrca` alone added 0.91 dB of S21 at
tt, all of it ahead of Qb1, so stage 1 compresses earlier. The P1dB lost
0.89 dB for 0.45 dB of NF at ss_pfast_hot.

## 5. Attempts not kept

Three other ways were tried first. Their figures come from scratch copies of
the `base` run decks, with the changed values edited into `cells/lna.sp`'s
subcircuit or the extracted core netlist, at tt, ss_hot, ss_pfast_hot and
mos_ff_hbt_ss_hot. The input P1dB in this section comes from a scratch copy
of the `rx_p1db` deck at tt with four of its seven levels (-40, -26, -23 and
-20 dBm). On the unchanged design that copy gives -22.74 dBm, as the full
bench does.

| Attempt | tt S21 (dB) | NF tt | NF ss_hot | NF ss_pfast_hot | NF mos_ff_hbt_ss_hot | Input P1dB (dBm) |
|---|---|---|---|---|---|---|
| unchanged | 13.64 | 3.91 | 5.69 | 6.29 | 5.92 | -22.74 |
| 1, coils only | 15.45 | 3.74 | 5.41 | 5.88 | 5.59 | -24.51 |
| 2, more drive into Qb | 13.63 | 3.63 | 5.29 | 5.68 | 5.44 | -24.05 |
| 3, smaller coupling into Qb1 | 13.17 | 3.71 | 5.45 | 5.89 | 5.61 | not run |
| kept change | 13.55 | 3.69 | 5.40 | 5.85 | 5.57 | -23.52 |

In these copies the kept change had the drawn resistances but the old
widths (`xrca` at w=2u, `xrout` at w=4u), so its row differs from section 3
by the wiring of the redrawn cells.

1. Coils only, which the layout does not see: `xle1` 28.5 to 22 pH, `xlb1`
   160 to 150 pH, `xtl2` 169 to 190 pH and `xle2` 500 to 450 pH. Each coil
   was first moved by 10 % alone, and none gave more than about 0.23 dB of
   NF at ss_pfast_hot for each dB of S21 added at tt. This set reaches
   5.88 dB, but with 1.8 dB more S21 at tt the input P1dB falls to
   -24.51 dBm, below the specification's -24 dBm. Without `xle1` and `xlb1`
   it gave 5.99 dB, no margin, and 2.91 dB of ripple at ss_hot.
2. More drive into both upper devices: `xrca` in stage 1 at 1.42 kohm,
   `xrca` in stage 2 raised from 500 to about 730 ohm, and `xrout` cut to
   about 44 ohm to hold S21 at tt. The NF is the best found, but Qb2 now
   compresses earlier, and the input P1dB is -24.05 dBm. Raising Qb1's collector rppd to about 730 ohm in
   place of stage 2's `xrca` (with `xrca` in stage 1 at about 960 ohm) gave
   5.75 dB and -23.97 dBm.
3. Stage 1's `xrca` raised to about 4.7 kohm, with the 45 fF coupling into
   Qb1 cut to 36 fF to keep Qb1's drive and so the P1dB. The smaller capacitor
   detunes Qa1's tank and the input match with it. NF at ss_pfast_hot is
   5.89 dB against 5.74 dB without the cut, and S11 at tt rises from -9.9
   to -8.5 dB. Cutting it to 31.5 fF (with `xrout` at about 54 ohm) gave 6.00 dB and
   -7.7 dB of S11.

A search over four coils of stage 1 (`xlb1`, `xle1`, `xtl1`, `xld1`) and
`xld2`, around the kept values, found no set that lowered the NF without
taking ripple or S11 closer to their limits, so the coils were left as they
were.

## 6. Margins

The NF at ss_pfast_hot keeps 0.16 dB against the 6 dB limit, and at ss_hot
0.62 dB. Capacitance-only extraction leaves out the resistance of Qa1's
base and emitter runs, which Schematic against extracted (section 3) estimates at 0.21 dB
typical and 0.31 dB at most at ss_hot. With them the NF at ss_pfast_hot
would be about 6.05 dB typical, so that crossing stays the tightest point of
the LNA, and the input P1dB at tt (0.38 dB) limits any further gain.

## 7. After the LNA redraw

Sections 1 to 6 describe the cores before they were redrawn to the wiring
rules (*LNA cores redrawn to RF wiring rules*). On the redrawn cores, with
the PMOS start-up and the 1.1 pF references of *Settling of the receiver
bias*, `make crossed` (`tools/crossed.py`, commit 5cb1c92, whose LNA and bias
equal those of the CI run) gave the rows below at the twelve crossings. The
LNA cores and the bias are extracted (capacitance only), and the mixer and
buffer are schematic.

| Crossing | Ripple (dB) | S11 (dB) | mu | NF (dB) | VCE least (V) | VCE largest (V) |
|---|---|---|---|---|---|---|
| ff_hot_lv | 0.88 | -9.77 | 1.168 | 3.79 | 1.154 | 1.172 |
| ff_cold_lv | 0.80 | -9.80 | 1.167 | 2.64 | 1.162 | 1.165 |
| ss_cold_hv | 2.06 | -9.97 | 1.165 | 3.91 | 1.264 | 1.271 |
| ss_hot_hv | 2.05 | -11.11 | 1.166 | 5.42 | 1.261 | 1.266 |
| ff_pslow_cold | 1.60 | -9.26 | 1.165 | 2.45 | 1.207 | 1.217 |
| ff_pslow_hot | 1.66 | -9.66 | 1.166 | 3.52 | 1.206 | 1.218 |
| ss_pfast_cold | 1.33 | -9.51 | 1.167 | 4.30 | 1.211 | 1.226 |
| ss_pfast_hot | 1.37 | -10.52 | 1.168 | 5.96 | 1.207 | 1.222 |
| mos_ss_hbt_ff_cold | 1.16 | -9.48 | 1.166 | 2.53 | 1.211 | 1.214 |
| mos_ss_hbt_ff_hot | 1.24 | -9.64 | 1.167 | 3.63 | 1.203 | 1.222 |
| mos_ff_hbt_ss_cold | 1.72 | -9.70 | 1.166 | 4.07 | 1.214 | 1.221 |
| mos_ff_hbt_ss_hot | 1.74 | -10.77 | 1.167 | 5.65 | 1.212 | 1.216 |

Every row holds at every crossing on the extracted cores. The two crossings
with the highest NF were also run with the layout's wiring estimate in series
at the core pins, as `make wiring` puts it (scratch configurations under
`build/`, commit 5b9c4d1 of the redraw, whose cores and coils equal these).

| Crossing | NF extracted (dB) | With wiring, typical figures (dB) | With wiring, high figures (dB) |
|---|---|---|---|
| ss_pfast_hot | 5.97 | 6.12 | 6.34 |
| mos_ff_hbt_ss_hot | 5.65 | 5.79 | 5.98 |

With the wiring estimate the LNA misses 6 dB at ss_pfast_hot, slow
transistors with fast passives at 85 C. The miss stands in `signoff/pending`
as `crossed_nf_wired`. The three retunes below were tried on scratch copies of
`cells/lna.sp` (NF with the wiring at typical figures at ss_pfast_hot, S21 at
60 GHz and input P1dB at tt on the drawn cores, settled). Each brought the NF
under 6 dB and cost 0.8 to 1.2 dB of input P1dB, which took it below the
design aim of -23 dBm, so none was kept. Raising stage 2's gain deepens the
compression at -23 dBm from 0.94 to 1.1 to 1.2 dB, so stage 2 or the chain
after it compresses about as early as Qb1.

| Attempt | Values (pH) | NF wired (dB) | S21 at tt (dB) | Input P1dB at tt (dBm) |
|---|---|---|---|---|
| kept design | | 6.12 | 13.30 | -22.82 |
| s2only | `xle2` 363, `xtl2` 160, `xlbb2` 733, `xld2` 197 | 5.94 | 13.90 | -23.70 |
| n1 | `xlb1` 146, `xlbb1` 28, `xtl2` 162, `xle2` 363, `xlbb2` 733, `xld2` 245 | 5.94 | 13.44 | -23.97 |
| q1 | `xlb1` 146, `xlbb1` 28, `xtl2` 160, `xle2` 363, `xlbb2` 733, `xld2` 175 | 5.90 | 14.23 | -23.59 |

n1 was also run at the five locked corners (ripple at most 2.25 dB, S11 at
most -9.67 dB, NF 2.56 to 5.32 dB, VCE 1.162 to 1.272 V, kicked decay at least
22.8 dB) and the twelve crossings (NF at most 5.80 dB), all met. The single
changes that moved the wired NF most were `xtl2` (160 pH, -0.14 dB, S21
+0.59 dB) and `xle2` (363 pH, -0.07 dB, S21 +0.33 dB).
