# Bias operating range

Every figure here comes from the schematic of `cells/bias.sp` in the receiver,
with the kit's junction areas and the cell's estimated wire loads. The core
is one npn13G2 unit against eight, every reference and helper has a collector
rppd, the replica sink xqs has its own reference, and the LNA references run
at about 51 uA for a 63:1 ratio. The bias draws 500 uA from the supply at
typical, against 568 uA before this change.

## 1. Device range

The bias_vce deck prints the VCE, VBE and collector current of every npn13G2
in the bias at the operating point. The model's valid range is VCE at most
1.6 V and VBE at least 0.65 V. The start-up pair is outside it by design and is
exempt: xqsu is off once the core runs (VBE -0.72 to -0.82 V, VCE up to 1.87 V)
and xqoff is saturated (VCE 10 to 11 mV). The table gives, for every other
device, the largest VCE and the least VBE with the device that sets each.

| Corner | Bias current (uA) | Stage 1, 2 (mA) | Largest VCE (V) | Least VBE (V) |
|---|---|---|---|---|
| tt | 500 | 3.19, 3.20 | 1.332 (xq2a) | 0.728 (xqp2) |
| ss_cold | 413 | 2.72, 2.73 | 1.451 (xqr2) | 0.782 (xqp2) |
| ss_hot | 541 | 3.03, 3.04 | 1.241 (xqr2) | 0.664 (xqp2) |
| ff_cold | 487 | 3.81, 3.79 | 1.511 (xq2a) | 0.776 (xq2a) |
| ff_hot | 615 | 3.78, 3.79 | 1.502 (xqh1) | 0.654 (xqc) |
| ss, wcs, 2.6 V, -20 C | 420 | 2.77, 2.78 | 1.451 (xqr2) | 0.784 (xqd1) |
| ss, wcs, 2.6 V, 85 C | 549 | 3.07, 3.08 | 1.349 (xq2a) | 0.665 (xqc) |
| ff, bcs, 2.4 V, -20 C | 479 | 3.70, 3.67 | 1.415 (xqr2) | 0.775 (xqp2) |
| ff, bcs, 2.4 V, 85 C | 606 | 3.69, 3.69 | 1.306 (xqh1) | 0.654 (xqc) |

At 85 C the large side of the core (xq2a to xq2h, 12 to 14 uA each) sits at
0.660 V at ff_hot and at the fast crossing, and at 0.671 V at ss_hot. Before
this change the sixteen-unit core read 0.634 V at ff_hot, the beta helpers
1.78 V of VCE at ff_hot and the references 1.65 V at ss_cold.

The four crossings are not locked corners. They were run from a scratch
configuration under `build/` that includes `signoff/bagnar.toml` and adds the
bias_vce deck as a bench and one `[[corner]]` for each crossing (process ss
with res, cap and hbt at wcs at 2.6 V, process ff with bcs at 2.4 V, each at
-20 and 85 C). The command was
`signoff sim build/scratch.toml bias_vce --corner LIST --out build/vce7 -j 2 --samples 0`,
with LIST the five locked corners, the four crossings and the single-parameter
corners of sections 2 and 5. At a locked corner the same deck runs with
`make bias-vce CORNER=tt`.

## 2. Reference base resistor and the HBT corner alone

The reference base resistor cancels Qa's base drop in its feed when

    Rb = Rfeed * IB(Qa) / IB(xqr1)

with Rfeed the 3.98 kohm of Qa's two base feed resistors. At typical the deck
prints IB(Qa1) = 4.94 uA and IB(xqr1) = 57.1 nA, which gives 345 kohm, the
value of xrb1 and xrb2 by the kit model's length formula.

The HBT corner was then moved alone, with MOS, resistors and capacitors
typical at 2.5 V and 27 C, from the same scratch configuration (corners with
`process = "tt"` and only `hbt` set). The table gives the stage currents and
base currents that bias_vce printed.

| HBT corner | Stage 1 (mA) | Change | Stage 2 (mA) | IB(Qa1) (uA) | IB(xqr1) (nA) |
|---|---|---|---|---|---|
| typical | 3.191 | | 3.200 | 4.94 | 57.1 |
| wcs | 3.068 | -3.9 % | 3.077 | 8.36 | 105.4 |
| bcs | 3.445 | +8.0 % | 3.446 | 2.92 | 28.3 |

With the base drops matched at typical, the reference's drop exceeds Qa's by
3.1 mV at wcs and falls 1.9 mV short of it at bcs. Each difference works
against the change seen, so the change comes from terms other than beta, such
as Qa's emitter and base resistance at 0.8 mA per emitter, which the reference
at 51 uA does not share. No run separated those terms.

## 3. Bias loops

`signoff sim signoff/bagnar.toml bias_loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/loop5 -j 2 --samples 0`
gave the phase margins below (degrees). The core's positive loop gain stays at
most 0.366 at every corner.

| Corner | Helper vbl1 | Helper vbl2 | vbu buffer | Helper vbuf | Least |
|---|---|---|---|---|---|
| tt | 75.7 | 75.9 | 71.7 | 71.9 | 71.7 |
| ss_cold | 77.9 | 78.0 | 77.0 | 74.7 | 74.7 |
| ss_hot | 80.9 | 81.3 | 81.5 | 74.1 | 74.1 |
| ff_cold | 73.3 | 73.1 | 65.3 | 72.3 | 65.3 |
| ff_hot | 72.5 | 72.7 | 64.6 | 68.4 | 64.6 |

The references run at half their former current, so each helper loop has
about half its former gain-bandwidth, and the dominant capacitors were cut
from 1.35 pF to 0.66 pF (xcr1, xcr2, the Miller capacitor xcm) and from 1.7 pF
to 0.86 pF (xcf). A variant without the vbu bleed xrbl had a loop gain with
two poles below 1 kHz (phase -167 deg at 1 kHz at ff_cold), so the bleed stays.

## 4. Start-up

`signoff sim signoff/bagnar.toml bias_start --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/start5 -j 2 --samples 0`
gave the stage currents below after both supply ramps (stage 1, stage 2), with
the core's large-side VBE after the 100 us ramp.

| Corner | 1 us ramp (mA) | 100 us ramp (mA) | Core VBE (V) |
|---|---|---|---|
| tt | 3.191, 3.200 | 3.191, 3.200 | 0.729 |
| ss_cold | 2.721, 2.733 | 2.721, 2.733 | 0.784 |
| ss_hot | 3.026, 3.039 | 3.026, 3.039 | 0.671 |
| ff_cold | 3.815, 3.786 | 3.815, 3.786 | 0.776 |
| ff_hot | 3.783, 3.785 | 3.783, 3.785 | 0.660 |

With the default integration this bench stopped at ff_hot in the 1 us ramp at
0.45 us, when the core turns on, with a NaN temperature in the IF buffer's sink
(xq2 of ifbuf, then carrying about 1 nA). In a 0.6 us run of that ramp, `method=gear`
alone, with `maxord=2`, with a lower `gmin` or with tighter `abstol` and
`vntol` failed the same way, as did gear with the bias's former, larger
decoupling capacitors. Gear with `reltol=1e-4`, and gear with a 0.5 ns step
cap, each passed, and the bench now sets the first.

Under mismatch, `signoff sim signoff/bagnar.toml bias_start --corner tt --out build/startmm -j 2`
(30 fixed-seed samples) gave a least stage current of 2.295 mA (sample 20)
and a largest of 3.407 mA.

The start-up fault (`tests/faults/startup_clamp.patch`) was applied with
`patch -p1` to a copy of the work tree under `build/`, and
`signoff sim signoff/bagnar.toml bias_start --corner tt --out build/fault_tt -j 1 --samples 0`
in that copy gave 0.0157 mA of stage current (row bias_startup missed, limit
1.5 mA) with the core's base line 8 mV above its emitter node. It was run at
typical only. signoff's faults check, which reruns the row at every corner,
was not run here.

## 5. Stacked VCE and stage current

`signoff sim signoff/bagnar.toml lna_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/dc2 -j 2 --samples 0`
gave the VCE of each stacked device (volts) and the current of both stages.

| Corner | Qa1 | Qb1 | Qa2 | Qb2 | ilna (mA) |
|---|---|---|---|---|---|
| tt | 1.211 | 1.220 | 1.208 | 1.220 | 6.38 |
| ss_cold | 1.166 | 1.170 | 1.164 | 1.170 | 5.44 |
| ss_hot | 1.166 | 1.164 | 1.163 | 1.164 | 6.04 |
| ff_cold | 1.263 | 1.260 | 1.261 | 1.260 | 7.59 |
| ff_hot | 1.253 | 1.271 | 1.251 | 1.272 | 7.56 |

The stage current spans 2.72 mA (ss_cold) to 3.81 mA (ff_cold), against 2.85
to 3.51 mA before. The references now mix about 65 % PTAT and 35 % CTAT
current, which holds the typical process within 3.12 to 3.31 mA from -20 to
85 C (tt at 2.5 V, bias_vce from the scratch configuration). The wider process
spread comes from the rppd corner, which moves the reference current by 11 %
while Qa's emitter holds no rppd (res at bcs alone gave 56.5 uA against
50.9 uA in xqr1 and 3.42 mA against 3.19 mA in stage 1), and from the HBT corner
of section 2. The former design was held narrower at ff_cold by avalanche in
its references, whose base current turned negative there (-19 nA).

The IF buffer's sink and the vbu level follow the former design closely. A
scratch deck that prints them (the bias_vce deck with two more prints, run at
the five corners on this cell and on the former one) gave a sink current within
0.8 % and vbu within 8 mV of the former values, 1.515 mA and 2.139 V at tt. The
largest vbu change is -7.7 mV at ss_hot, where the stage current also fell from
3.12 to 3.03 mA.

Under mismatch, `signoff sim signoff/bagnar.toml lna_dc --corner tt --out build/dcmm2 -j 2`
(30 fixed-seed samples) gave VCE from 1.172 to 1.246 V and an LNA current
spread (sigma/mean) of 0.067, against 0.074 before.

## 6. Other rows the bias moves

The stage current moves the LNA's gain and noise, so the rows below were run
once on this cell with
`signoff sim signoff/bagnar.toml lna_noise lna_sp rx_cg --corner ss_hot,ff_cold -j 2 --samples 0`
and `signoff sim signoff/bagnar.toml rx_dc rx_cg --corner tt -j 2 --samples 0`.
The former figures come from the whole sign-off run recorded in
`runs/signoff_schematic_values.csv`, and for S21 from `runs/review_runs.md`.

| Figure | Corner | Now | Before |
|---|---|---|---|
| LNA NF (dB) | ss_hot | 5.53 | 5.52 |
| LNA S11 worst (dB) | ff_cold | -10.98 | -11.28 |
| LNA S21 at 60 GHz (dB) | ss_hot | 12.27 | 12.4 |
| LNA mu least | ff_cold | 1.049 | 1.049 |
| Conversion gain (dB) | ss_hot | 8.99 | 9.22 |
| Conversion gain (dB) | ff_cold | 19.64 | 19.46 |
| Conversion gain (dB) | tt | 14.78 | 14.78 |
| DC power (mW) | tt | 21.11 | 20.81 |

## 7. Resistor length

The bias holds 2.99 Mohm of rppd, against 3.69 Mohm before, both by the kit
model's length formula. The upper-base divider went from two 500 kohm
resistors to two 247 kohm resistors, and xrby from 1.26 Mohm to 840 kohm,
because the replica xqy now runs at 37 uA and so draws more base current. The
CTAT branch went from 23 uA to 12 uA, which paid for that current and
doubled xrctat to 61.6 kohm. xrby stays the largest resistor. Cutting it to
about 620 kohm would need the replica at 50 uA, about 13 uA over the 0.5 mA
budget. Every rppd longer than 60 um is written as a serpentine (`l` per
segment and `b` bends, as the kit's model and PCell count them).

## 7. CTAT follower raised for the crossed corners

At the crossing of fast transistors with slow passives at 85 C the CTAT
follower xqc read 0.648 V, below the model's range (`runs/crossed_corners.md`).
xrctat went from 61.6 to 49.3 kohm and xmhd from 4 to 5 um, so xqc carries
about 15 uA while every CTAT copy keeps its current. With the drawn bias
extracted, `signoff sim build/crossed.toml bias_vce --corner CORNERS -j 6
--samples 0` then gave the least VBE as 0.651 V (xqp2) at that crossing and
0.660 V at ff_hot, and stage currents of 3.18 and 3.19 mA at tt (3.19 and 3.20
before). The tables above predate this change.
