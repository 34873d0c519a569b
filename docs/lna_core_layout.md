# LNA core: M2's gate loop

M2's gate is decoupled by CG, a 1 pF MIM on the core's own ground. The loop of CG, the
strap from CG's top plate to M2's gate and CG's ground path resonates with M2's gate
capacitance well above the K window. The design review (DR-19) put 30 pH on the strap and 15 pH
on CG's ground and found K below 1 near 92 GHz. RG, between VCAS and the gate, lay outside that
loop and damped nothing in it. We now put a damping resistor XRGM in series at M2's gate, inside
the loop, and draw CG so that its top plate's connection stands on XRGM and XRGM on M2's gate bar.
Since DR-28 CG is the kit's RF model cap_rfcmim, drawn with the kit's rfcmim PCell
(docs/lna_rf_capacitors.md).

## Runs named on this page

| run | what it is |
|---|---|
| rgm-res | `make rgm-resistance` on 2026-12-24: blocks/lna/studies/rgm_resistance.py writes one DC deck for each resistor section of the kit (res_typ, res_wcs, res_bcs of cornerRES.lib) and each of 0, 27 and 85 C, drives 100 uA into each rppd shape and reads V / I, through haven_sizer.ngspice |
| loop-build | `make netlists gds extracted` on 2026-12-24 with this page's sizing; the drawn figures below are read from build/gds/lna_core.gds |
| loop-signoff | `signoff run signoff/lna.toml --only drc,lvs,pex -j 2` on loop-build |
| rg-low | the same build and loop-signoff's command on 2026-12-24 with RG drawn 0.35 um above M2's drain bus, a drawing not kept |
| parent-signoff | loop-signoff's command on the parent commit 6bbbe76, without XRGM |
| sp-parent, sp-rgm | `signoff sim signoff/lna.toml sp --corner worst --schematic` and the same with `--corner slow_lowr`, on commit 6bbbe76 and on loop-build |
| sp-rgm-others | `signoff sim signoff/lna.toml sp --schematic` at best, typ and fast_highr on loop-build |
| nf-parent, nf-rgm | `signoff sim signoff/lna.toml noise --corner worst --schematic`, on commit 6bbbe76 and on loop-build |
| core-parent, core-rgm | `signoff sim signoff/lna.toml core --corner worst` (extracted lna_core), on commit 6bbbe76 and on loop-build |
| rfcmim-build | `make netlists gds extracted` on 2026-12-25, commit 334a418, with CG as the kit's rfcmim; the drawn figures of "The drawn loop" are read from build/gds/lna_core.gds |
| rfcmim-signoff | `signoff run signoff/lna.toml --only drc,lvs,pex -j 2` on rfcmim-build |
| cmim-signoff | `make netlists gds extracted` and `signoff run signoff/lna.toml --only drc,lvs,pex -j 2 --out build/signoff_base` on 2026-12-25, commit 78b39e8, with CG a cap_cmim |

## Topology

| instance | nodes | size |
|---|---|---|
| XM2 | DRAIN GATE COL VSS | sg13_lv_nmos, 48 um in 24 fingers, 0.13 um |
| XRGM | GDEC GATE VSS | rppd, w 20 um, l 0.5 um: 10.00 ohm at typ, 27 C (rgm-res) |
| XCG | GDEC VSS VSS | cap_rfcmim, 26 x 26 um, feed 20 um, 1 pF; its substrate node on VSS |
| XRG | VCAS GDEC VSS | rppd, w 2 um, l 1 um |

GDEC is CG's top plate. GATE keeps its name, because the benches' nodesets and the device
voltage checks probe xcore.gate. RG now feeds GDEC, so it still damps the lead from the bias
cell (DR-14) and stays out of the gate loop. Every lead in the strap or in CG's ground is in
series with XRGM.

## XRGM's value

The kit's rppd is the sheet (260 ohm per square at typ, 234 at res_bcs, 286 at res_wcs) over
l / w, plus an end resistance of 35 ohm um / w at each end that does not move with the section.
At w = 20 um and l = 0.5 um the sheet gives 6.5 ohm and the two ends 3.5 ohm. The sheet's
temperature coefficient is +170 ppm/K and the ends' -950 ppm/K, so this short shape falls
slightly with temperature. rgm-res:

| w (um) | l (um) | section | 0 C (ohm) | 27 C (ohm) | 85 C (ohm) |
|---|---|---|---|---|---|
| 20 | 0.5 | res_typ | 10.06 | 10.00 | 9.88 |
| 20 | 0.5 | res_wcs | 10.70 | 10.65 | 10.53 |
| 20 | 0.5 | res_bcs | 9.41 | 9.35 | 9.22 |
| 33 | 1 | res_typ | 10.02 | 10.00 | 9.97 |
| 46 | 1.5 | res_typ | 10.00 | 10.00 | 10.01 |
| 10 | 0.5 | res_typ | 20.11 | 19.98 | 19.74 |

The study prints all three sections for every shape. We took 20 x 0.5 um, the kit's least l,
because it is the smallest shape near 10 ohm and the loop's footprint follows its width. The
longer shapes hold their value better over temperature but take three to seven times the
body's area.

## Cost in the band

The sp bench on the schematic, 1 to 60 GHz, no leads (sp-parent against sp-rgm):

| corner | temp | S21 (dB) | S11 band (dB) | K least, 1 to 60 GHz |
|---|---|---|---|---|
| worst | 0 C | 13.543 to 13.201 | -12.928 to -12.361 | 8.387 to 8.288 |
| worst | 27 C | 13.117 to 12.779 | -12.544 to -12.016 | 8.331 to 8.281 |
| worst | 85 C | 12.162 to 11.825 | -11.761 to -11.310 | 8.165 to 8.196 |
| slow_lowr | 0 C | 15.981 to 15.968 | -11.726 to -11.433 | 5.979 to 5.989 |
| slow_lowr | 27 C | 15.677 to 15.656 | -12.098 to -11.790 | 6.034 to 6.060 |
| slow_lowr | 85 C | 15.005 to 14.966 | -12.942 to -12.603 | 6.099 to 6.157 |

- XRGM costs 0.34 dB of S21 at the worst corner, more than the review's 0.2 dB, and 0.01 to
  0.04 dB at slow_lowr. The mismatch row's least S21 at worst falls from 11.557 to 11.132 dB.
- S11 over the band rises by 0.3 to 0.6 dB. Its least margin is now 1.31 dB, at worst 85 C. At
  the other three corners (sp-rgm-others) S11 is at most -11.372 dB (best, 0 C) and S21 at least
  11.635 dB (fast_highr, 85 C).
- The noise figure at the worst corner rises from 2.887, 3.165 and 3.780 dB to 2.913, 3.194 and
  3.816 dB at 0, 27 and 85 C (nf-parent, nf-rgm).
- The core's ft at the worst corner on the extracted lna_core falls from 98.30, 91.97 and
  79.05 GHz to 96.87, 90.63 and 77.88 GHz at 0, 27 and 85 C (core-parent, core-rgm). The row's
  limit is 57 GHz.

K from 60 to 120 GHz with the layout budget's leads is the own row k_wide and its bench, which
are not part of this page. No run here puts leads into the netlists.

## The drawn loop

In lna_core the loop runs from left to right. CG is the kit's rfcmim PCell: the 26 x 26 um MIM in
its own frame, a ptap ring 2 um wide and 3.6 um out from the MIM with PWell:block inside it, cut
where MINUS leaves. PLUS leaves on TopMetal1 at the frame's left end and MINUS on Metal5 at its
right end, toward the core. The frame lies left of the core's ring, 0.40 um of field between the
two rings' Activ, and its bottom is level with the ports' ends below the ring. A TopMetal2 strap
lands on PLUS's feed through TopVia2, runs back over CG and lands through a column of TopVia2 on
a TopMetal1 pad over XRGM's GDEC end, then down a column of TopVia1 to a Metal5 pad column and
down stacks to Metal1 on XRGM's GDEC end. XRGM is turned a quarter, so its current runs along x,
and it is centred on M2's gate bar. The gate bar's own left end lands on XRGM's GATE end. RG
stands high above the drain bus, right of XRGM, and reaches GDEC on Metal2 over XRGM. Positions
along x are from rfcmim-build, in the cell's frame.

| part | layer | along the current (um) | across (um) | x (um) |
|---|---|---|---|---|
| PLUS's feed, from the frame's pin to the MIM | TopMetal1 | 5.60 | 20.00 | -45.985 to -40.385 |
| TopVia2 on PLUS's feed | TopVia2 | | 2 columns of 10 cuts of 0.9 | -44.615 to -41.755 |
| strap back over CG to GDEC's pad | TopMetal2 | 40.41 | 26.51 | -45.985 to -5.575 |
| TopVia2 on GDEC's pad | TopVia2 | | 10 cuts of 0.9 | -7.025 to -6.125 |
| GDEC's pad | TopMetal1 | 2.00 | 19.96 | -7.575 to -5.575 |
| TopVia1 column | TopVia1 | | 23 cuts of 0.42 | -6.785 to -6.365 |
| pad column | Metal5 | 1.42 | 19.96 | -7.285 to -5.865 |
| stacks down to XRGM's GDEC end | Metal5 to Metal1 | | 20 stacks of 0.4, 1.0 pitch | at -6.065 |
| GDEC end and its tab | Metal1 | 0.70 | 19.96 | -6.415 to -5.715 |
| XRGM's body | rppd | 0.50 | 20.00 | -5.585 to -5.085 |
| GATE end and its tab | Metal1 | 0.90 | 19.96 | -4.955 to -4.055 |
| gate bar, from the tab to M2's first gate finger | Metal1 | 0.90 | 0.40 | -4.055 to -3.155 |

The strap runs 36.61 um from the middle of PLUS's TopVia2 to GDEC's column, 26.51 um wide: 12.3 pH
by the Greenhouse sum of haven_sizer/wiring.py, within the budget's 30 pH for M2's gate strap
(docs/lna_budget.md). The model's own plate and feeds add 12.2 pH (lplate + lfeed,
docs/lna_rf_capacitors.md). From GDEC's pad to M2's first gate finger the path is as it was
before CG became an rfcmim. XRGM's current leaves its GATE end along the whole 20 um and runs
along the GATE tab to the gate bar at the middle, so up to 10 um of that tab, 0.90 um wide,
carries part of the gate current.

CG's ground path:

| part | layer | size |
|---|---|---|
| MINUS's feed, from the MIM to the frame's pin | Metal5 | 20 um wide, to x = -8.785 |
| MINUS's landing, from its pin to the ring's inner edge | Metal5 | x = -10.785 to -7.885, y = -4.77 to 23.19 |
| stacks down to the ring | Metal5 to Metal1 | 23 stacks of 0.4 um at 1.0 um pitch, at x = -8.10, over y = -4.34 to 17.66 |
| ring's left side, labelled VSS | Metal1 | 0.43 um wide, 22.0 um between the ring's bottom and top sides |
| the frame's ring to the core's ring | Metal1 | x = -9.785 to -8.245, y = -4.77 to 3.19, below MINUS's feed only |

From the middle of MINUS's pin to the stacks is 1.69 um of Metal5, taken 20 um wide as the feed,
0.9 pH by the same sum, within the budget's 15 pH for CG's ground. The frame's ring joins the
core's on one side of MINUS's feed only, so the frame stays open where the kit cut it.

rfcmim-signoff passes DRC, LVS and pex for every cell (lna_core, lna_bias, lna_lg, lna_ls,
lna_ld). The kit's Magic extraction rules take a MIM over PWell:block as a cap_rfcmim
(libs.tech/magic/ihp-sg13g2-extract.tech, device cap_rfcmim), the form that Magic's 'guard 1'
draws (`signoff help drawn`, "Traps"), and LVS matches XCG as a cap_rfcmim of w 26 um, l 26 um
between gdec and VSS, with the schematic's 20 um feed. LVS matches XRGM as an rppd of w 20 um, l 0.5 um between gdec
and gate.

### What CG's frame cost

The frame is 37.26 um on a side, so lna_core grows from 1236.5 to 2101.1 um2: 10.93 um wider to
the left, 11.56 um taller at the top and 1.5 um shorter at the bottom (the former plate reached
below the ports' ends). The ring, the ports and every device inside it are where they were. pex
(cmim-signoff against rfcmim-signoff):

| coupling | cmim-signoff | rfcmim-signoff |
|---|---|---|
| GDEC to ground | 13.019 fF | 20.458 fF |
| DRAIN to GDEC | 0.169 fF | 0.216 fF |
| DRAIN to ground | 2.526 fF | 2.526 fF |
| M2's gate to GDEC | 1.429 fF | 1.470 fF |
| EMIT to GDEC | 0.046 fF | 0.066 fF |
| all of lna_core's wiring | 42.59 fF | 50.19 fF |

GDEC's wiring to ground, beside CG's 1 pF, grows by 7.4 fF, and the drain node's coupling to
GDEC by 0.05 fF.

### What the loop cost elsewhere

XRGM's cell is 20.4 um tall, so the ring round the core is 7.76 um taller at the top, 0.21 um lower at
the bottom and 1.23 um wider to the left, and lna_core's area grows from 1203.1 to 1236.5 um2.
The DRAIN strap on Metal2 runs the extra 7.76 um to the ring's top. pex (parent-signoff against
loop-signoff):

| coupling | parent | loop-build |
|---|---|---|
| DRAIN to ground | 1.770 fF | 2.526 fF |
| DRAIN to M2's gate | 2.050 fF | 2.074 fF |
| DRAIN to GDEC | | 0.169 fF |
| DRAIN to VCAS | 0.037 fF | 0.032 fF |
| COL to M2's gate | 1.172 fF | 1.421 fF |
| BASE to ground | 0.771 fF | 0.743 fF |

The drain node carries 0.94 fF more to AC ground. In rg-low, RG's Metal2 link to GDEC ran
0.30 um above the drain bus and gave 0.43 fF from DRAIN to GDEC, so RG was moved up to XRGM's
top end.
