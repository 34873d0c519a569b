# LNA degeneration spiral: the least three-turn Ls (DR-13)

Ls must be a spiral of at least three turns, and gain at match goes as 1/Ls, so the least
inductance that three turns allow sets the design (design review DR-13). We drew three-turn
spirals of our own, ran the kit's KLayout DRC and LVS on each, and read w, s, d and nr_r back
from the extracted netlist. The least geometry that is DRC clean and read as drawn is
w = s = 2 um, d = 7.65 um. The full spiral drawing and its model come in build step 4.

## Runs named on this page

| run | what it is |
|---|---|
| spiral-probe | `make spiral-probe` on 2026-12-24: blocks/lna/studies/spiral_probe.py draws each geometry into build/spiral_probe/, runs the kit's DRC (run_drc.py with `--no_density --mp=1 --density_thr=1`) and the kit's LVS (run_lvs.py against the drawn netlist), and writes build/spiral_probe/summary.md |
| spiral-density | the same `make spiral-probe` run: the kit's density rules alone (run_drc.py with `--density_only`) on the least geometry |
| spiral-tests | `pytest tests/test_spiral_probe.py` on 2026-12-24: the drawing, the hand values, the second method of L, and the kit's LVS on the least geometry |

## The drawn spiral

The spiral is a symmetric octagon on TopMetal2. Each turn is a ring of width w, and the rings
are s apart. d is the inner diameter of the innermost turn, across the flats.

- Adjacent turns swap sides at a crossing on the symmetry axis. The crossings alternate between
  top and bottom, with the outermost one on top, so the outer turn is open below for the two
  leads. Both ports are on the bottom edge.
- At each crossing a 45 degree TopMetal2 jog joins the outer turn's left half to the inner
  turn's right half. The other path runs on TopMetal1 under the jog and follows its two rings to
  a TopVia2 landing on each.
- A landing goes either on the crossing's flat or on the ring's vertical flat, whichever holds
  more TopVia2. Near the least d every landing is on a vertical flat, so a quarter turn from each
  landing runs on TopMetal1.
- Every vertex is on the 5 nm grid. Each diagonal's corner offset is rounded up from the level
  inside it, so the 45 degree runs keep at least w and s.
- The recognition layers are as the kit's deck wants them: an IND box 5 um beyond the outer turn
  whose bottom edge is at the lead ends, IND pins at that edge with the texts LA and LB, and the
  text inductor2 on TEXT. The kit's PCell also draws the nofill layers and PWell:block, which
  the probe does not.

A three-turn spiral has two crossings and so three TopMetal2 pieces, which is what the deck
counts as turns.

## How the kit's LVS deck reads an inductor

| quantity | how the deck takes it |
|---|---|
| nr_r | the number of separate TopMetal2 pieces inside the IND marker |
| w, s | the least width and the least space of that TopMetal2 |
| d | the width of the core's bounding box on the side away from the ports, less 2 (n - 1) s and 2 n w, using its own read n, w and s |
| compared | w, s and d within 5 %, and nr_r (2 against three drawn turns fails) |

Three things surprised us.

- d is computed from the outer extent, not measured at the opening. The side edges of the
  bounding box touch the port edge and are dropped, so only the top edge counts. TopMetal1 or
  TopMetal2 that sticks out sideways inside IND would add to d. A wrong read s moves d too. At
  d = 7.64 um a 5 nm notch made the deck read s = 0, and it took d as 15.64 um.
- Turns are counted as TopMetal2 pieces, not followed round the spiral. Our spiral has one
  piece per turn because it has one crossing fewer than turns (spiral-tests, one to four
  turns), and a stray TopMetal2 island inside IND would add a turn.
- The kit's LVS runner appends to the log of a reused run folder, and its summary then reports
  a pass if any run in that log passed. In an exploratory run that was not kept, a schematic
  with nr_r = 2 was reported as a pass on such a folder although its own comparison failed. The probe empties
  each run folder first and takes the outcome from the log, which must state exactly one.

The schematic netlist the deck matches is

    .subckt spiral_probe LA LB
    L1 LA LB sub inductor w=2u s=2u d=7.65u nr_r=3 m=1
    .ends spiral_probe

The model name must be inductor, which is the class the extractor creates. In exploratory runs
on the least geometry that were not kept, the same line with inductor2 (the recognition text)
failed as a device class mismatch, and so did nr_r = 2. The third node is the substrate under
IND. The kit's LVS runner exits 0 on a mismatch too.

## Geometries tried (spiral-probe)

DRC is the kit's default rule set with the density rules switched off. The antenna rules are
not in the default set and were not run. "As read" is the deck's extracted device. L sheet is
the current-sheet expression, L sum the partial-inductance sum with the drawn thickness, and Q
uses L sum.

| w (um) | s (um) | d (um) | nr_r | read w, s, d, nr_r | DRC | LVS | L sheet (nH) | L sum (nH) | R dc (ohm) | R at 20.6 GHz (ohm) | Q at 20.6 GHz |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 2 | 15.48 | 3 | 2, 2, 15.48, 3 | clean | match | 0.276 | 0.237 | 2.83 | 3.18 | 9.7 |
| 2 | 2 | 10 | 3 | 2, 2, 10, 3 | clean | match | 0.190 | 0.163 | 2.87 | 3.15 | 6.7 |
| 2 | 2 | 8 | 3 | 2, 2, 8, 3 | clean | match | 0.161 | 0.139 | 3.29 | 3.54 | 5.1 |
| 2 | 2 | 7.65 | 3 | 2, 2, 7.65, 3 | clean | match | 0.156 | 0.134 | 3.27 | 3.51 | 4.9 |
| 2 | 2 | 7.64 | 3 | 2, 0, 15.64, 3 | fails TM1.a, TM1.b, TM2.a, TM2.b, acute angle on both metals | mismatch | 0.156 | 0.134 | 3.27 | 3.51 | 4.9 |
| 2 | 2 | 7 | 3 | 2, 0, 15, 3 | fails as at 7.64 | mismatch | 0.147 | 0.126 | 3.28 | 3.51 | 4.7 |
| 1.9 | 2 | 7.65 | 3 | 1.9, 2, 7.65, 3 | fails TM2.a (62 markers) | match | 0.154 | 0.133 | 3.37 | 3.59 | 4.8 |
| 2 | 1.9 | 7.65 | 3 | 2, 1.9, 7.65, 3 | fails TM2.b (29 markers) | match | 0.155 | 0.133 | 3.31 | 3.55 | 4.9 |

The least d is set by the crossing next to the innermost turn. The corner of its jog sits at
x = 2.415 um, and it must not pass the end of the innermost turn's outer flat. That flat ends at
2.415 um for d = 7.65 and at 2.410 um for d = 7.64, where the 5 nm step gives the width, space
and acute-angle markers on the jog and on its TopMetal1 mirror. The 7 um that DR-13 hoped for
is below this floor.

A narrower w or s is read by the deck but breaks TM2.a or TM2.b (2 um each, "SG13G2 Open Source
Layout Rules", TopMetal2), and it lowers L by only about 1 %. So w = s = 2 um stays.

The density rules fail on the lone cell, which has no fill (spiral-density on d = 7.65 um:
AFil.g, GFil.g, M1.j to M5.j, TM1.c and TM2.c, all global minimum densities). They are not part
of the verdict.

## The chosen geometry

| figure | value |
|---|---|
| w, s, d, turns | 2, 2, 7.65 um, 3 |
| outer size across the flats | 27.65 um |
| IND marker | 37.65 x 37.65 um, leads 5 um long |
| L, current sheet | 0.156 nH |
| L, partial sum with 3 um TopMetal2 | 0.134 nH |
| R at DC, at 20.6 GHz | 3.27 ohm, 3.51 ohm |
| Q at 20.6 GHz | 4.9 |
| TopVia2 per landing | 1, 3, 3 and 5 |

Against the kit PCell's floor (d = 15.48 um) this is 0.56 times the inductance, or 5.0 dB more
matched Gm by either method of L.

## Inductance

The current-sheet expression ("Simple Accurate Expressions for Planar Spiral Inductances", the
section on the current-sheet approximation, octagon coefficients 1.07, 2.29, 0.00, 0.19) takes
d_in and d_out across the flats. d_in is the deck's d, and d_out = d + 2 n w + 2 (n - 1) s.
DR-13's 0.276 nH at d = 15.48 um uses the same reading.

Hand calculation at d = 7.65 um: d_out = 27.65 um, d_avg = 17.65 um, rho = 20 / 35.30 = 0.5666.
The bracket is ln(2.29 / 0.5666) + 0.19 x 0.5666^2 = 1.3967 + 0.0610 = 1.4577, and
L = mu0 x 9 x 17.65 um x 1.07 / 2 x 1.4577 = 0.1557 nH.

The second method is a Greenhouse-style sum along the spiral's centreline from lead to lead,
with both crossings. Each straight piece has the partial self inductance of a w x t bar, and
every pair of pieces adds its Neumann mutual inductance, signed by the current's direction. The
mutual code matches the closed form for two parallel filaments, and the sum matches Grover's
square loop within 2 % (spiral-tests).

- For a thin sheet (t = 0.1 um), which is what the current-sheet expression assumes, the sum is
  within 0.4 % of it at d = 15.48 um and 2.0 % at d = 7.65 um (spiral-tests).
- With TopMetal2's 3 um the sum is 14 % lower (0.134 nH against 0.156 nH). The octagon's sides
  are 4 to 11 um long, which is comparable with w + t = 5 um, so the thickness lowers each
  piece's self inductance.

We take the sum with the drawn thickness as the better figure and use it for Q. Neither method
holds the leads, the 7.3 um drop of the TopMetal1 sections, or any change of L with frequency.

## Series resistance and Q

R comes from the drawn areas. The squares of each metal are its area over w^2, with each
landing's overlap split half to each metal and the lead stubs left out. Each TopVia2 is 1.1 ohm,
and a landing's vias are in parallel. Sheet resistance, thickness and via resistance are from the
kit's parasitic technology file for the typical corner (TopMetal2 0.011 ohm/sq and 3.0 um,
TopMetal1 0.018 ohm/sq and 2.0 um).

At 20.6 GHz the skin depth sqrt(rho / (pi f mu0)) with rho = R_sq x t is 0.637 um in TopMetal2
and 0.665 um in TopMetal1. We take the current in a shell one skin depth deep round the whole
section, so R rises by w t / (w t - (w - 2 delta)(t - 2 delta)), which is 1.264 for TopMetal2
and 1.126 for TopMetal1.

Hand calculation at d = 7.65 um:

- The centreline is 178.1 um long, or 89.0 squares. About 29.2 squares are TopMetal1, a
  quarter turn from each of the four landings.
- The vias give 1.1 x (1 + 1/3 + 1/3 + 1/5) = 2.05 ohm.
- R at DC = 0.011 x 59.8 + 0.018 x 29.2 + 2.05 = 3.24 ohm, against 3.27 ohm from the drawing.
- R at 20.6 GHz = 0.83 + 0.59 + 2.05 = 3.48 ohm, against 3.51 ohm.
- Q = 2 pi x 20.6 GHz x 0.134 nH / 3.51 ohm = 4.9.

The vias take 58 % of R at the least d. Only one TopVia2 fits on the innermost turn's flat below
d = 9.32 um, and a landing with two via columns needs w of at least 3.86 um. The 1.1 ohm per
TopVia2 from the parasitic technology file sets more than half of R, so it should be checked
against the process specification before build step 4.

Q leaves out the proximity effect between turns, current crowding at the corners and every
substrate loss, so it is an upper bound. It is well below the Q of 15 that the first hand sizes
assume for Ls.

## Run times (spiral-probe)

Each geometry ran one kit job at a time on an 8-core machine, the DRC with one thread.

| job | time |
|---|---|
| kit DRC without density, per geometry | 14.0 to 14.7 s |
| kit LVS, per geometry | 4.7 to 5.6 s |
| kit density rules, least geometry | 3.3 s |
| whole `make spiral-probe`, eight geometries | 2 min 41 s |
