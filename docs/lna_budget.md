# LNA layout budget

Until the LNA is laid out and extracted, its rows are judged on the schematic, which holds no
wiring. Ordinary wiring would move them: 15, 30 and 45 pH in series with Ls took S11 at best,
0 C from -11.37 to -10.46 dB in the review's deck (DR-22), and 10 fF on the drain detunes the
tank by about 1 GHz (DR-16). The layout budget states the wiring that the layout is allowed, in
the format of the parasitic file that our own extraction will write, and the rows k_wide,
s21_rmargin, s11_rmargin and nf_rmargin carry it. The schematic cells do not: the layout will
bring its own. Since DR-26 and DR-27 the budget also holds the common ground lead, from the
block's ground mesh to where the ports take their ground, and the coupling factor of every pair
of spirals on the planned floorplan. Since DR-28 XCDL and CG are the kit's RF MIM model, and the
rows with the budget after that change are in docs/lna_rf_capacitors.md (budget-rows-3).

## Runs named on this page

| run | what it is |
|---|---|
| budget-wiring-2 | `python blocks/lna/layout_budget.py` on 2026-12-25 (the first step of `make budget`), commit 2bd68c9: each figure of the budget against the wiring it stands for, the coupling on the floorplan |
| budget-wiring-3 | the same command on 2026-12-25, commit 334a418, with lna_core's box grown by CG's rfcmim frame (docs/lna_core_layout.md): every figure as in budget-wiring-2 |
| budget-rows-2 | `make budget` on 2026-12-25, commit 3f8d284 (the ground VSS, the common ground lead, LS on the floorplan, the coupling): `haven-sizer lna budget --parasitics blocks/lna/layout_budget.yaml --jobs 2`, then the same with `--spiral-l sum`; every binding row of cell lna through the batch runner at the five locked corners and 0, 27 and 85 C, on two cores |
| ground-lead | `make ground-lead` on 2026-12-25, commit 2bd68c9: blocks/lna/studies/ground_lead.py, the rows k_wide, s11_band and s21_f0 through the batch runner at the five locked corners and 0, 27 and 85 C, with the budget in place and the common ground lead at 0, 10, 12 (its budget) and 20 pH; about 3 minutes on two cores |
| ci-fresh-16 | `bash .ci/run` on a fresh clone of commit 51f62a6 (issue 22 merged) on 2026-12-25: signoff's own runs of the command benches kwide, sp_margin and noise_margin (docs/review.md, DR-9) |
| coupling-tests | `pytest tests/test_layout_budget.py tests/test_parasitics.py` on 2026-12-25, commit 2bd68c9 |
| budget-wiring | `python blocks/lna/layout_budget.py` on 2026-12-24: the former budget (LS 30 pH, no ground lead, no coupling) against its wiring |
| budget-rows | `make budget` on 2026-12-24, commit 2bb796e, with the former budget; about 17 minutes on two cores for both |
| emitter-lead | `pytest tests/test_layout_budget.py -k emitter` on 2026-12-24: the sp bench at best, 0 C through the batch runner with the emitter lead alone at 0, 15, 30 and 45 pH |
| budget-tests | `pytest tests/test_parasitics.py tests/test_layout_budget.py` on 2026-12-24 |
| rows-final | `signoff sim signoff/lna.toml sp p1db noise sp_margin noise_margin --schematic -j 2` on 2026-12-24, commit 2bb796e: signoff's own runs of the benches at the 15 corner points and the mismatch samples |

## The budget

blocks/lna/layout_budget.yaml holds three sections: leads in pH, node capacitances in fF and
coupling factors. blocks/lna/parasitic_places.yaml says where each name sits: a lead in series
at one pin of one instance, or at one port of a cell; a node's capacitance from its net to the
cell's ground; a coupling between the series inductors of two spiral instances of lna.

| name | place | budget | what it stands for |
|---|---|---|---|
| LS | lna, XLS pin 2 | 13 pH | Q1's emitter lead to the one-turn Ls and Ls's return to lna_core's ring, on the floorplan |
| GROUND | lna, port VSS | 12 pH | the block's ground mesh to where the input and output ports take their ground |
| GATE | lna_core, XRGM pin 1 | 30 pH | M2's gate strap from CG's plate |
| CGGND | lna_core, XCG pin 2 | 15 pH | CG's ground path |
| LG | lna, XLG pin 2 | 10 pH | Lg's lead to Q1's base |
| LD | lna, XLD pin 2 | 10 pH | Ld's lead to M2's drain |
| DRAIN | lna, net DRAIN | 10 fF | M2's drain strap, the route to Ld and the output match |
| BASE | lna, net BASE | 5 fF | Q1's base strap and the route from Lg |
| EMIT | lna, net EMIT | 5 fF | Q1's emitter strap and the route to Ls |
| RFIN | lna, net RFIN | 5 fF | the input port's route to Cin |
| RFOUT | lna, net RFOUT | 5 fF | the output port's route from the output match |
| LG_LD | XLG, XLD | -0.0030 | Lg below lna_core, Ld above it |
| LG_LS | XLG, XLS | -0.0085 | Ls left of lna_core, 7.0 um from Lg's ring |
| LS_LD | XLS, XLD | -0.0079 | Ls 7.5 um below Ld's ring |

The GROUND lead sits between lna's port VSS and the cell's own VSS net: every element of the
cell, the node capacitances among them, stays on the mesh, and the lead carries whatever the
ports' currents return through it. The benches tie the port to their node 0, where the 50 ohm
ports take their ground.

### The wiring behind each figure (budget-wiring)

Each lead is the partial inductance of straight pieces of one layer by the engine's Greenhouse
sum (haven_sizer/wiring.py, on the bar and filament terms of haven_sizer/spiral.py), the pieces
at right angles adding no mutual term. Each node is the capacitance to the substrate of
rectangles by the nominal area and edge terms of the kit's Magic extraction rules
(libs.tech/magic/ihp-sg13g2-extract.tech, section `variants ()`). blocks/lna/layout_budget.py
holds the wiring; a budget figure stands for it when the two agree within 5 %, and the script
fails otherwise (tests/test_layout_budget.py holds every figure to it). The figures are those of
budget-wiring-2.

| name | budget | drawn | wiring |
|---|---|---|---|
| DRAIN | 10 fF | 9.61 fF | Metal2 20 x 3 um, TopMetal2 80 x 6 um: M2's drain strap in lna_core, and the route to Ld, C1 and C2 |
| RFOUT | 5 fF | 4.91 fF | TopMetal2 50 x 8 um: the output port's route from the output match |
| BASE | 5 fF | 4.97 fF | Metal2 20 x 0.6 um, TopMetal2 36 x 6 um: Q1's base strap, and the route from Lg |
| EMIT | 5 fF | 5.03 fF | Metal2 20 x 3 um, TopMetal2 24 x 6 um: Q1's emitter strap, and the route to Ls |
| RFIN | 5 fF | 4.91 fF | TopMetal2 50 x 8 um: the input port's route to Cin |
| LS | 13 pH | 12.68 pH | TopMetal2, 4 um wide: Q1's emitter to Ls's LA and Ls's LB back to lna_core's ptap ring on the floorplan, 3.0 + 27.0 + 18.2 um |
| LG | 10 pH | 10.40 pH | TopMetal2, 6 um wide: Lg's port to Q1's base stack, 23 um |
| LD | 10 pH | 10.40 pH | TopMetal2, 6 um wide: Ld's port to M2's drain stack, 23 um |
| GATE | 30 pH | 30.55 pH | Metal5, 1 um wide: M2's gate strap from CG's plate to RGM, 35 um |
| CGGND | 15 pH | 15.12 pH | Metal1, 2 um wide: CG's bottom plate to the ptap ring, 22 um |
| GROUND | 12 pH | 11.95 pH | TopMetal1, 40 um wide: the ground mesh from lna_core's ptap ring to the edge where the input and output ports take their ground (the probe pads' ground), a plane 40 um long |
| LG_LD | -0.003 | -0.00304 | XLG turned 180, XLD turned 0: 69.6 um between the outer turns, 55.6 um between the rings |
| LG_LS | -0.0085 | -0.00846 | XLG turned 180, XLS turned 90: 31.0 um between the outer turns, 7.0 um between the rings |
| LS_LD | -0.0079 | -0.00794 | XLS turned 90, XLD turned 0: 39.0 um between the outer turns, 7.5 um between the rings |

Two checks of the terms by a second method (budget-tests): a pair of 30 um TopMetal2 bars out
and back, 8 um apart, equals twice the bar's self term less twice Grover's closed-form mutual
inductance of two parallel filaments within 1 %, and the same pair in one direction adds it. The
TopMetal2 area term of the kit's rules, 3.233 aF/um2, is within 5 % of a plate over the stack
of the parasitic technology file.

The capacitances are to the substrate only. Coupling to the ground mesh and to neighbouring nets
is not counted, so a dense layout can hold more than the budget on the same drawing; our own
extraction will measure it. The signed-off lna_core and lna_bias already hold such coupling on
DRAIN and on Q1's base, and with their extraction S21 and S11 fail at the worst corner, 85 C.

## How the rows carry it

- The sign-off rows run as command benches (signoff/lna.toml, benches kwide, sp_margin and
  noise_margin). For every corner and temperature signoff hands the command its cells
  ($SIGNOFF_NETLIST); `python -m haven_sizer.parasitics` puts each lead in series at its place,
  each node capacitance to ground and each coupling factor as a K between the two spirals' series
  inductors (the elements LP_NAME, CP_NAME and K_NAME), then runs the bench deck
  that `make netlists` rendered, with signoff's header. A place that is not found exactly once,
  a missing section, an unknown name or a negative value stops the command, and the row fails;
  so do a coupling factor of magnitude 1 or more, a garbled one, and a K that names a spiral
  the netlist does not hold.
- The command benches of k_wide, s21_rmargin, s11_rmargin and nf_rmargin run twice, with the
  spirals at their current-sheet L and at their Greenhouse sum (`--both-l`, every spiral cell
  scaled or the command fails), print each figure with _sheet and _sum after its name, and print
  the row's figure at the worse of the two (`--worse`, low for K and S21, high for S11 and NF).
  A failed run at either L fails the row (DR-29).
- The batch runner and the optimiser render the cells with the same file through the templates
  (blocks/lna/templates/leads.jinja). tests/test_parasitics.py holds the two routes to the same
  netlist, element for element, with the budget in place.
- sp_margin and noise_margin are the sp and noise benches with every spiral's series R at 1.6
  times the model's (`alterparam inductor2 rscale = 1.6`, DR-20). The kit's own estimate for its
  one-turn inductor is 1.54 times the model's R at f0, and 1.6 also covers TopMetal2 at the top
  of its sheet range and 85 C (14.5 over 11 mohm/sq, times 1.22 for 3800 ppm/K, is 1.61;
  docs/lna_spirals.md).

## The common ground lead (ground-lead)

The ports of the benches take their ground at node 0; the cell's elements sit on its own VSS
net, the mesh. Between the two, the lead GROUND carries the input's return and the output's
return together, so it is common to the input loop (Lg, Q1, Ls) and the output loop (Ld, C2),
and feeds the one back into the other. Its wiring is the path from lna_core's ring to the edge
where the probe pads' ground lands, drawn as a TopMetal1 plane 40 um long and 40 um wide:
11.95 pH by the Greenhouse sum. The rows that carry the budget, with the rest of the budget in
place and the lead swept:

| common ground lead | k_wide: worst, at | s11_band: worst, at | s21_f0: worst, at |
|---|---|---|---|
| 0 pH | 3.161, best 0 C | -11.08 dB, worst 85 C | 7.937 dB, fast_highr 85 C (missed) |
| 10 pH | 1.325, slow_lowr 0 C | -10.25 dB, slow_lowr 0 C | 7.670 dB, fast_highr 85 C (missed) |
| 12 pH (the budget) | 1.330, slow_lowr 0 C | -9.976 dB, slow_lowr 0 C (missed) | 7.613 dB, fast_highr 85 C (missed) |
| 20 pH | 1.284, slow_lowr 0 C | -8.894 dB, slow_lowr 0 C (missed) | 7.373 dB, fast_highr 85 C (missed) |

(ground-lead; k_wide is the least Rollet K from 1 to 120 GHz, and s11_band and s21_f0 are the sp
bench's figures with the budget, which the schematic rows of the same names do not carry.)

- The lead costs more than half of k_wide's margin at its first 10 pH: the feedback it adds
  through the common path lowers K near 89 GHz (the least K of the 10 and 12 pH runs), as the
  review's case showed (DR-26).
- It detunes the input match: the worst S11 over the band goes from -11.08 dB (worst 85 C)
  without the lead to -9.98 dB (slow_lowr 0 C) at the budget, a miss by 0.02 dB. It acts as more emitter
  degeneration, which the match of the committed sizing was not chosen for; the design point of
  build step 3, completed, is chosen with it in the objective (the hand start's Ls now counts LS
  and GROUND together, blocks/lna/design.py).
- S21 at f0 with the budget misses at fast_highr 85 C with or without the lead (the drain tank
  detuned by the budget's node capacitance, as before); the lead takes 0.32 dB more.

## Coupling between spirals (DR-27)

The floorplan of blocks/lna/layout_budget.py places lna_core mirrored in x at the origin and
the three spirals around it, each at the centre of its turns and turned by quarters, with each
port within its lead's length of the core's pin (LS drawn from the ports themselves, above).
Rings are at least 5 um apart and from the core, and the script fails otherwise. The core's box
holds CG's rfcmim frame, which reaches 46.0 um along x and 31.8 um up in the plan (budget-wiring-3).

```
    y, um
   141.6               +---------------------------+
                       |            Ld             |  XLD, centre (-6.4, 92.5), as drawn
    43.5               +-----------+---------------+
                          7.5 um   |  11.6 um
    36.0  +--------------+         |
          |      Ls      | 20.1 um +-------------+  31.8
          |  turned 90   |         | core and CG |
          |              |         +-------------+  -5.4
          |              |            6.7 um
   -12.1  |              | 7.0 um +---------------------------+
   -46.3  +--------------+        |            Lg             |  XLG, centre (22.7, -58.4),
                                  |                           |  turned 180
  -104.6                          +---------------------------+
       -112.7         -30.5  -23.6  -10.4        46.0    68.9    x, um
```

Each pair's k is the mutual inductance of the two centre lines, the filament term of every pair
of straight pieces (haven_sizer/spiral.py, lines_mutual_h), over the root of the product of
each spiral's Greenhouse sum (coupling-tests holds the figure to that quotient):

| pair | k | between the outer turns | between the rings | how they sit |
|---|---|---|---|---|
| Lg, Ld | -0.0030 | 69.6 um | 55.6 um | on either side of the core, in line |
| Lg, Ls | -0.0085 | 31.0 um | 7.0 um | side by side, Ls's right edge along Lg's upper left |
| Ls, Ld | -0.0079 | 39.0 um | 7.5 um | Ls below Ld's lower left corner |

k is negative for every pair: coplanar loops side by side with their currents turning the same
way link opposing flux. Lg and Ld, the pair of DR-27's case, are kept 55.6 um apart with the core
between them. With every other element of the budget in place, k(Lg, Ld) of -0.01 takes S11 over
the band at best 0 C from -11.86 to -8.80 dB and +0.01 to -10.86 dB
(test_lg_ld_coupling_of_either_sign_moves_s11_over_the_band, coupling-tests): at -0.003 the
budget's figure is less than a third of the case that costs 3 dB.

Second method: two square loops 10 um on a side, in one plane, with 10 and 20 sides between
their centres, against the mutual inductance of two coplanar magnetic dipoles,
M = -mu0 A1 A2 / (4 pi r^3). The filament sum gives 1.0076 and 1.0019 times the dipole's figure,
negative for currents turning the same way and positive with one loop reversed
(test_two_far_loops_in_one_plane_couple_as_two_dipoles, within 2 % and 0.5 %). A factor of 2 or
a swapped sign would fail it.

Both routes carry the K lines the same way: at the deck's top level, after the cells, naming each
spiral's series inductor by its flattened name through the benches' instance (K_LG_LD
l.xdut.xlg.x1.l1 l.xdut.xld.x1.l1 -0.003). ngspice 45 prefixes a K line inside a subcircuit
with the instance's path, so a K inside lna could not reach the inductor of a spiral instance
below it (test_a_k_inside_a_subcircuit_reaches_no_deeper_inductor_but_one_at_the_top_does).
tests/test_parasitics.py holds the spliced and the rendered netlist equal, element for element,
K lines included. The ripple bench's replica of the LNA carries the same K lines on its own
instance.

The layout issue's allowance of a coupling factor up to 0.01 left out of the netlist is
withdrawn: every coupling factor of the budget is in the benches, whatever its size, and
extraction is to write k from the drawn positions.

## Rows with the budget (budget-rows-2)

These rows are with XCDL and CG as cap_cmim. The same rows with the kit's RF model for both are
in docs/lna_rf_capacitors.md, section "Rows with the budget after the change".

| row | figure | limit | current-sheet L: worst, at | margin | Greenhouse-sum L: worst, at | margin |
|---|---|---|---|---|---|---|
| s21_f0 | sp.s21_f0_db | at least 8 | 7.613, fast_highr 85 C | -0.048 | 10.46, fast_highr 85 C | +0.308 |
| s11_band | sp.s11_band_db | at most -10 | -9.976, slow_lowr 0 C | -0.002 | -11.77, slow_lowr 0 C | +0.177 |
| nf_f0 | noise.nf_f0_db | at most 4.5 | 3.670, worst 85 C | +0.184 | 3.626, worst 85 C | +0.194 |
| idd | op.idd_ma | at most 10 | 2.727, slow_lowr 85 C | +0.727 | 2.727, slow_lowr 85 C | +0.727 |
| rollet_k | sp.k_min | at least 1 | 1.781, best 0 C | +0.781 | 1.679, best 0 C | +0.679 |
| rollet_delta | sp.delta_max | at most 1 | 0.9869, worst 0 C | +0.013 | 0.9871, worst 0 C | +0.013 |
| supply_s21 | supply.s21_delta_db | at most 0.5 | 0.2831, slow_lowr 85 C | +0.434 | 0.2913, slow_lowr 85 C | +0.417 |
| vce_q1 | op.vce_q1_low_v | at least 0.3 | 0.3594, slow_lowr 0 C | +0.198 | 0.3594, slow_lowr 0 C | +0.198 |
| ripple | ripple.ripple_db | at most 0.5 | 0.2530, best 85 C | +0.494 | 0.2553, worst 85 C | +0.489 |
| p1db_settle | p1db.settle_ns | at most 5 | 2.777, worst 27 C | +0.445 | 1.241, worst 27 C | +0.752 |
| device_voltages | op.dev_margin_mv | at least 0 | 247.1, best 85 C | +2.471 | 247.1, best 85 C | +2.471 |
| k_wide | kwide.k_wide_min | at least 1 | 1.330, slow_lowr 0 C | +0.330 | 1.432, slow_lowr 0 C | +0.432 |
| s21_rmargin | sp_margin.s21_f0_db | at least 8 | 6.933, fast_highr 85 C | -0.133 | 9.350, fast_highr 85 C | +0.169 |
| s11_rmargin | sp_margin.s11_band_db | at most -10 | -10.47, best 0 C | +0.047 | -12.43, slow_lowr 0 C | +0.243 |
| nf_rmargin | noise_margin.nf_f0_db | at most 4.5 | 3.974, worst 85 C | +0.117 | 3.938, worst 85 C | +0.125 |

The margin is the optimiser's, (value - limit) / |limit| for a lower bound and the other way round
for an upper one. With the common ground lead, LS at 13 pH and the coupling in place, and every
spiral at its current-sheet L, three rows miss: s21_f0 by 0.39 dB and s21_rmargin by 1.07 dB at
fast_highr 85 C, and s11_band by 0.02 dB at slow_lowr 0 C. s21_f0 and s21_rmargin missed before
the new elements too (7.96 and 7.24 dB in budget-rows, the drain tank detuned by the budget's
10 fF, DR-16); s11_band's miss is the ground lead's (docs above). rollet_k falls from 6.50 to
1.78 and k_wide from 2.93 to 1.33 with them, both still met. With every spiral at its
Greenhouse sum every row is met. The rows' truth lies between the two L, and only an EM run or a
measurement of the drawn spirals can place it. The design point of build step 3, completed, is
chosen with these elements in its objective; until then s21_rmargin stands in signoff/pending
with its figure, and the schematic rows s21_f0 and s11_band, which signoff runs without the
budget, are met there while their extracted items wait for the layout.

signoff's own runs of the command benches on the same commit (run ci-fresh-16) give the batch
runner's figures at the current sheet: k_wide 1.32978, s21_rmargin 6.93325 (4 of 15 points
outside), s11_rmargin -10.4725 and nf_rmargin 3.97358, so the template route and the command route
agree on the design with the port lead and the K lines in place.

The former budget (budget-rows, LS 30 pH, no ground lead, no coupling) missed s21_f0 by 0.04 dB
and s21_rmargin by 0.76 dB and met every other row.

## The emitter lead (emitter-lead)

| emitter lead | S11 over the band, best 0 C | S21 at f0, best 0 C |
|---|---|---|
| 0 pH | -11.37 dB | 15.85 dB |
| 15 pH | -11.11 dB | 15.50 dB |
| 30 pH | -10.74 dB | 15.17 dB |
| 45 pH | -10.29 dB | 14.85 dB |

These are the emitter lead alone on the committed sizing before Ls was chosen on its merit
(docs/lna_spirals.md), with XRGM in lna_core. S11 worsens as the lead grows, as the review's case
says, and 30 pH costs 0.68 dB of S21 there. The test holds the order and a spread of more than
1 dB.

## What is not run with the budget

- Rows of lna_core and lna_bias (core_ft, bias_*). They are held on those cells' own extracted
  layouts, which bring their own wiring. With the budget's gate leads inside lna_core, the core
  bench's operating point at typ 85 C reached "singular matrix" before gmin stepping converged,
  which the batch runner counts as a failed run.
- The mismatch rows mc_idd and mc_s21 (40 samples at typ): the batch runner runs no mismatch.
- Stretch rows (s12_band, s22_band, ip1db): measured by the same benches, not tabulated here.
