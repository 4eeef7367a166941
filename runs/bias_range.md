# Bias operating range

Every figure here comes from the schematic of `cells/bias.sp` in the receiver,
with the kit's junction areas and the cell's estimated wire loads. The core
is one npn13G2 unit against eight, every reference and helper has a collector
rppd, the replica sink xqs has its own reference, and the LNA references run
at about 51 uA for a 63:1 ratio. The bias draws 499 uA from the supply at
typical.

## 1. Device range

The bias_vce deck prints the VCE, VBE and collector current of every npn13G2
in the bias at the operating point. The model's valid range is VCE at most
1.6 V and VBE at least 0.65 V. The start-up pair is outside it by design and is
exempt: xqsu is off once the core runs (VBE -0.72 to -0.82 V, VCE up to 1.87 V)
and xqoff is saturated (VCE near 11 mV). The table gives, for every other
device, the largest VCE and the least VBE with the device that sets each.

| Corner | Bias current (uA) | Stage 1, 2 (mA) | Largest VCE (V) | Least VBE (V) |
|---|---|---|---|---|
| tt | 499 | 3.17, 3.18 | 1.332 (xq2a) | 0.728 (xqp2) |
| ss_cold | 414 | 2.71, 2.72 | 1.452 (xqr2) | 0.782 (xqp2) |
| ss_hot | 538 | 3.00, 3.01 | 1.242 (xqr2) | 0.664 (xqp2) |
| ff_cold | 489 | 3.81, 3.78 | 1.511 (xq2a) | 0.776 (xq2a) |
| ff_hot | 611 | 3.74, 3.74 | 1.504 (xqh1) | 0.660 (xqp2) |
| ss, wcs, 2.6 V, -20 C | 421 | 2.76, 2.77 | 1.451 (xqr2) | 0.784 (xqd1) |
| ss, wcs, 2.6 V, 85 C | 546 | 3.04, 3.05 | 1.349 (xq2a) | 0.670 (xqp2) |
| ff, bcs, 2.4 V, -20 C | 480 | 3.69, 3.67 | 1.416 (xqr2) | 0.775 (xqp2) |
| ff, bcs, 2.4 V, 85 C | 601 | 3.64, 3.65 | 1.308 (xqh1) | 0.654 (xqp2) |

At 85 C the large side of the core (xq2a to xq2h, 11 to 15 uA each) sits at
0.660 V (ff_hot), 0.671 V (ss_hot) and 0.660 V (fast at 2.4 V). Before this
change the sixteen-unit core read 0.634 V at ff_hot, the beta helpers 1.78 V
of VCE at ff_hot and the references 1.65 V at ss_cold.

The four crossings are not locked corners. They were run from a scratch
configuration under `build/` that includes `signoff/bagnar.toml` and adds the
bias_vce deck as a bench and one `[[corner]]` for each crossing (process ss
with res, cap and hbt at wcs at 2.6 V, process ff with bcs at 2.4 V, each at
-20 and 85 C). The command was
`signoff sim build/scratch.toml bias_vce --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,CROSSINGS --out build/vce5 -j 1 --samples 0`.
At a locked corner the same deck runs with `make bias-vce CORNER=tt`.

## 2. Reference base resistor and the HBT corner alone

The reference base resistor cancels Qa's base drop in its feed when

    Rb = Rfeed * IB(Qa) / IB(xqr1)

with Rfeed the 3.98 kohm of Qa's two base feed resistors. At typical the deck
prints IB(Qa1) = 4.90 uA and IB(xqr1) = 56.8 nA, which gives 343 kohm, and xrb1
and xrb2 are drawn at 345 kohm (by the kit model's length formula).

The HBT corner was then moved alone, with MOS, resistors and capacitors
typical at 2.5 V and 27 C, from the same scratch configuration (corners with
`process = "tt"` and only `hbt` set). The table gives the stage currents and
base currents that bias_vce printed.

| HBT corner | Stage 1 (mA) | Change | Stage 2 (mA) | IB(Qa1) (uA) | IB(xqr1) (nA) |
|---|---|---|---|---|---|
| typical | 3.169 | | 3.178 | 4.90 | 56.8 |
| wcs | 3.050 | -3.8 % | 3.059 | 8.30 | 105.0 |
| bcs | 3.417 | +7.8 % | 3.419 | 2.88 | 28.2 |

With the base drops matched at typical, the reference's drop exceeds Qa's by
3.2 mV at wcs and falls 1.8 mV short of it at bcs. Each difference works
against the change seen, so the change comes from terms other than beta, such
as Qa's emitter and base resistance at 0.8 mA per emitter, which the reference
at 51 uA does not share. No run separated those terms.

## 3. Bias loops

`signoff sim signoff/bagnar.toml bias_loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/loop3 -j 2 --samples 0`
gave the phase margins below (degrees). The core's positive loop gain stays at
most 0.366 at every corner.

| Corner | Helper vbl1 | Helper vbl2 | vbu buffer | Helper vbuf | Least |
|---|---|---|---|---|---|
| tt | 75.6 | 75.8 | 72.7 | 71.9 | 71.9 |
| ss_cold | 77.8 | 78.0 | 77.5 | 74.7 | 74.7 |
| ss_hot | 80.8 | 81.2 | 81.6 | 74.1 | 74.1 |
| ff_cold | 73.3 | 73.1 | 67.0 | 72.3 | 67.0 |
| ff_hot | 72.3 | 72.5 | 66.2 | 68.4 | 66.2 |

The references run at half their former current, so each helper loop has
about half its former gain-bandwidth, and the dominant capacitors were cut
from 1.35 pF to 0.66 pF (xcr1, xcr2, the Miller capacitor xcm) and from 1.7 pF
to 0.86 pF (xcf).

## 4. Start-up

`signoff sim signoff/bagnar.toml bias_start --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/start2 -j 2 --samples 0`
gave the stage currents below after both supply ramps, with the core's large
side VBE after the 100 us ramp.

| Corner | 1 us ramp (mA) | 100 us ramp (mA) | Core VBE (V) |
|---|---|---|---|
| tt | 3.169, 3.178 | 3.169, 3.178 | 0.729 |
| ss_cold | 2.712, 2.724 | 2.712, 2.724 | 0.784 |
| ss_hot | 2.997, 3.011 | 2.997, 3.011 | 0.671 |
| ff_cold | 3.808, 3.779 | 3.808, 3.779 | 0.776 |
| ff_hot | 3.739, 3.742 | 3.739, 3.742 | 0.660 |

The first run of this bench at ff_hot stopped in the 1 us ramp at 0.45 us with
a NaN temperature in the IF buffer's sink. A 1 ns step cap and `reltol=1e-4`
did not help, and `method=gear` did, so the bench now sets it.

The start-up fault (`tests/faults/startup_clamp.patch`) was applied with
`patch -p1` to a copy of the work tree under `build/`, and
`signoff sim signoff/bagnar.toml bias_start --corner tt -j 1 --samples 0` in
that copy gave 0.0147 mA of stage current (row bias_startup missed, limit
1.5 mA) with the base line 8 mV above the core's emitter node. It was run at
typical only. signoff's faults check, which reruns the row at every corner, was
not run here.

## 5. Stacked VCE

`signoff sim signoff/bagnar.toml lna_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/dc1 -j 1 --samples 0`
gave the VCE of each stacked device (volts) and both stage currents.

| Corner | Qa1 | Qb1 | Qa2 | Qb2 | ilna (mA) |
|---|---|---|---|---|---|
| tt | 1.211 | 1.220 | 1.209 | 1.220 | 6.33 |
| ss_cold | 1.168 | 1.169 | 1.165 | 1.169 | 5.42 |
| ss_hot | 1.169 | 1.162 | 1.166 | 1.162 | 5.98 |
| ff_cold | 1.263 | 1.260 | 1.261 | 1.261 | 7.58 |
| ff_hot | 1.253 | 1.272 | 1.250 | 1.273 | 7.47 |

The stage current spans 2.71 mA (ss_cold) to 3.81 mA (ff_cold), against 2.85
to 3.51 mA before. The references now mix about 65 % PTAT and 35 % CTAT
current, which holds the typical process within 3.12 to 3.29 mA from -20 to
85 C (tt at 2.5 V, bias_vce from the scratch configuration). The wider process spread comes from the rppd corner, which moves the
reference current by 11 % while Qa's emitter holds no rppd (res at bcs alone
gave 56.3 uA against 50.7 uA in xqr1 and 3.40 mA against 3.17 mA in stage 1),
and from the HBT corner of section 2. The former design was held narrower at ff_cold by
avalanche in its references, whose base current turned negative there.

Under mismatch,
`signoff sim signoff/bagnar.toml lna_dc --corner tt --out build/dcmm -j 2`
(30 fixed-seed samples) gave VCE from 1.173 to 1.247 V and an LNA current
spread (sigma/mean) of 0.067, against 0.074 before.

## 6. Resistor length

The bias holds 3.39 Mohm of rppd, against 3.69 Mohm before, by the kit
model's length formula. The upper-base divider went from two 500 kohm
resistors to two 247 kohm resistors. xrby (1.26 Mohm) is unchanged, because
halving it needs the replica xqy at 50 uA, which would take the bias about
25 uA over its 0.5 mA budget. Every rppd longer than 60 um is written as a
serpentine (`l` per segment and `b` bends, as the kit's model and PCell
count them).
