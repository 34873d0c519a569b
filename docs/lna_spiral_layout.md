# LNA spiral cells: shield, guard ring and the spiral rule

Each spiral of the LNA is a layout cell of its own (lna_lg, lna_ls, lna_ld), drawn by
haven_sizer/layout/spiral.py from the sizing's w, s, d and nr_r. The coil is the DR-13 probe's
drawing, moved into the engine ("LNA degeneration spiral: the least three-turn Ls (DR-13)",
section "The drawn spiral"). Under the coil lies a slotted Metal1 ground shield, and round it a
ptap guard ring. The ring and the shield's tie to it are broken by one gap through every
conducting layer, because a closed ring is a shorted turn that took a Q of 15 to 6.6 (design
review, case 1). Our own rule (haven_sizer/layout/spiral_rule.py, `make rules`) fails any spiral
without its shield or ring, and any closed conducting loop round a spiral.

## Runs named on this page

| run | what it is |
|---|---|
| spiral-build | `make netlists gds extracted` and `make rules` (the same commands with the project's venv) on 2026-12-24 in a private copy of the working tree, with the sizing of lg (d = 40.5 um) and ld (d = 46.13 um) of that day |
| spiral-signoff | `signoff run signoff/lna.toml --only drc,lvs,pex -j 1` on the spiral-build copy |
| spiral-faults | `signoff run signoff/lna.toml --only faults -j 1` on 2026-12-24 in the same copy, all three faults |
| spiral-fault-signoff | tests/faults/spiral_shield_dropped.patch applied by hand to a second copy, the same build, then `signoff run signoff/lna.toml --only drc,lvs,pex -j 1` there |
| spiral-layout-tests | `pytest tests/test_spiral_layout.py tests/test_spiral_rule.py tests/test_spiral_probe.py` on 2026-12-24: 133 tests in 51 s |

## The cell

The spiral's centre is the cell's origin. Every dimension below is a named constant of
haven_sizer/layout/spiral.py.

| part | layers | drawn as |
|---|---|---|
| coil | TopMetal2, TopMetal1, TopVia2 | the probe's octagon, crossings and landings |
| IND marker | IND | a square 5 um beyond the outer turn, its bottom edge at the ends of the 5 um leads |
| recognition | IND.pin, IND.text, TEXT | pins LA and LB across the marker's bottom edge, 0.1 um onto the leads outside, and the text inductor2 at the centre |
| fill block | PWell.block and the nofill purpose of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 | the whole marker, as the kit's inductor cells draw them |
| shield | Metal1 | slotted fingers under the whole marker, tied to the ring |
| ring | Activ, pSD, Cont, Metal1 | 1 um wide, 1 um outside the marker, with one 1 um gap below the centre |
| leads | TopMetal2 | from the marker's edge over the ring to 2 um beyond it |

The ports are labelled on their metal in the top cell.

| port | layer | where |
|---|---|---|
| LA, LB | TopMetal2 | the lead ends below the ring |
| SUB | Metal1 | the ring's top side |

SUB is the schematic's name for the third port (`.subckt lna_lg LA LB SUB`, one inductor2
instance), and the level above ties it to VSS. Signoff compares port names. With the ring first
labelled GND, its lvs said "the port SUB has no label on a shape of the layout's top cell" (an
exploratory run, not kept).

## Shield

The shield is cut into four quarters by the diagonals. In each quarter the fingers run outwards,
across the spiral's current above them, so the slots cut every path an image current would take
round the spiral.

- Fingers are 1 um wide with 0.5 um slots. Each ends 0.355 um off its diagonal, so the fingers of
  neighbouring quarters stay 0.5 um apart across it.
- Each quarter has a 1 um slot on its middle line. In the bottom quarter it lines up with the
  ring's gap.
- A finger shorter than 1 um at a corner is left out.
- Each finger runs 0.5 um into the ring's Metal1 at its outer end and is free at its inner end.
  The cell's Metal1 is therefore one polygon without a hole, and the ring's Metal1 is the
  shield's only tie, which the ring's gap breaks.

No Activ or GatPoly lies under the marker. The shield covers 58 % of Ls's footprint and 63 % of
Lg's and Ld's (spiral-build, the rule's own figure). The footprint is the box of the coil's
TopMetal2 and TopMetal1 inside the marker.

## Ring and gap

The ring is p+ Activ with three rows of contacts and Metal1 over it. It stands 1 um outside the
marker, which keeps Activ out from under IND and 0.24 um or more from PWell:block (PWB.f). It is
drawn from plain shapes by guardring.open_ptap_ring and not from the kit's ptap1 cell, so the
kit's LVS takes it as a tap and extracts no ptap1 device. The closed ring of lna_core and
lna_bias is unchanged.

The gap is 1 um wide, below the centre, and cuts Activ, pSD, Cont and Metal1 alike. Contacts are
placed in whole grid steps. The engine's route.cut_array centres a row in floating point, and in
an exploratory first drawing (not kept) its snapping put 27 contact pairs 0.175 um apart against
Cnt.b's 0.18 um.

## Sign-off of the cells (spiral-signoff)

| cell | w, s, d (um), turns | marker (um) | cell (um) | area (um2) | DRC | LVS | own C (fF) | Magic's C (fF) | pex |
|---|---|---|---|---|---|---|---|---|---|
| lna_lg | 5, 2, 40.5, 3 | 88.5 | 92.56 x 94.53 | 8749.7 | clean | match | 33.10 | 15.31 | pass |
| lna_ls | 2, 2, 7.65, 3 | 37.65 | 41.71 x 43.68 | 1821.9 | clean | match | 7.21 | 2.33 | pass |
| lna_ld | 5, 2, 46.13, 3 | 94.13 | 98.19 x 100.16 | 9834.7 | clean | match | 36.22 | 16.56 | pass |

lna_core and lna_bias passed drc, lvs and pex in the same run. Ls has since become one turn of
w = 4 um, s = 2 um and d = 60.22 um, and its cell passed drc, lvs, pex and the spiral rule in its
own run ("LNA spirals on the geometric model", section "The chosen Ls in sign-off"). Signoff
printed for spiral-signoff:

    PASS  drc          5 of 5 items passed, 49 s
    PASS  lvs          10 of 10 items passed, 54 s
            note: lna_lg was extracted by the kit's KLayout deck, for its inductor2
    PASS  pex          5 of 5 items passed, 55 s

Signoff takes an inductor cell's LVS through the kit's KLayout deck and netgen, so the
recognition layers above are what LVS needs. The kit has no inductor model, so pex takes our own
extracted netlist (`extracted` in signoff/lna.toml). `make extracted`
(haven_sizer/layout/spiral_extract.py) runs the kit's LVS deck on each layout with an IND marker,
reads the inductor it extracts, and writes build/extracted/CELL.spice:

    .subckt lna_lg LA LB SUB
    X1 LA LB SUB inductor2 w=5u s=2u d=40.5u nr_r=3 oxide=0
    C1 LA SUB 16.5486f
    C2 LB SUB 16.5486f
    .ends lna_lg

The instance carries w, s, d and nr_r as the deck reads them, with the model's own oxide C left
out (oxide=0). That C is written as two plain capacitors, half at each port, from
haven_sizer.spiral.oxide_capacitance_f of the read geometry ("LNA spirals on the geometric
model"). Extraction fails if the deck finds the inductor on other nets than LA, LB and SUB.

Magic knows no inductor, so it takes the coil as one net and gives one capacitance from it to
SUB. Ours is 2.2 times Magic's on Lg and Ld and 3.1 times on Ls, and pex needs at least half
of Magic's.

## DR-1: the kit's deck reads every spiral as sized

| cell | sized w, s, d (um), nr_r | read by the kit's deck | largest difference |
|---|---|---|---|
| lna_lg | 5, 2, 40.5, 3 | 5, 2, 40.5, 3 | 0 % |
| lna_ls | 2, 2, 7.65, 3 | 2, 2, 7.65, 3 | 0 % |
| lna_ld | 5, 2, 46.13, 3 | 5, 2, 46.13, 3 | 0 % |

The figures are spiral-build's extraction. In spiral-layout-tests the pytest case
test_kit_deck_reads_the_spiral_as_sized builds the layouts through `haven-sizer lna layout`,
runs the kit's LVS on each spiral against the sizing, and asserts a match with w, s and d within
1 % and nr_r equal. The kit's LVS takes 6 to 9 s for each cell.

## What the kit's deck needs

- Neither the kit's DRC (default rules, no density) nor its LVS needs PWell:block or the nofill
  layers. Both passed on lna_ls with them deleted from its GDS (exploratory runs, not kept). We
  draw them as the kit does, to keep fill and the p-well implant out from under the spiral.
- The deck's inductor core is TopMetal2 and TopMetal1 inside IND, less Activ, GatPoly, nSD,
  nBuLay, MIM, the substrate marker and the resistor and device markers. Activ under the marker
  would cut the core, so the ring stays outside it.
- Inside IND TopMetal2 is not a conductor for the deck. The pins reach 0.1 um past the marker's
  edge onto the leads outside, which join the ports to the rest of the cell.
- The SUB terminal is the p-well under the marker (or PWell:block, grown by 1 nm), so it is the
  ring's net through the taps.
- Metal1 under the marker does not disturb the deck's reading of w, s, d or nr_r.

## The spiral rule

`python -m haven_sizer.layout.spiral_rule GDS ...` judges every IND marker of each layout, on
the flattened shapes of its one top cell. `make rules` runs it on build/gds/*.gds, and CI runs it
after the layouts. A layout without a marker passes with a note.

| check | fails on | limit |
|---|---|---|
| under the marker | any Activ or GatPoly under IND | none |
| shield | Metal1 tied to the ring's contacts covering less of the footprint than the limit | 50 % |
| slotted | Metal1 under the footprint wider than the limit in both directions | 2 um |
| ring | no p+ Activ (Activ with pSD, out of NWell) closing round IND once gaps up to the limit are bridged | 5 um gap |
| ring reach | a ring whose inner edge is this far or farther from IND | 10 um |
| loops | any closed conducting path round the spiral, on any layer and through any cut | none |
| input | a missing or unreadable GDS, other than one top cell, a database unit other than 1 nm | |

A loop is found as follows. The rule takes a point of the footprint that no conductor covers,
nearest its centre, and cuts every conductor along a ray from it to the east. KLayout's netlist
extraction joins the cut pieces through Cont, Via1 to Via4, TopVia1, TopVia2, Vmim, and taps in
their wells. Each net then gets a potential that rises by one where a conductor crossed the ray
from below to above. A net that needs two potentials closes a loop round the point. The coil
itself is a path from LA to LB and passes, and so does a closed loop beside the spiral, which
crosses the ray twice in opposite senses.

The tests (tests/test_spiral_rule.py) are a clean cell, a cell without its shield, with its
shield untied, with a plate for a shield, with Activ or GatPoly under the marker, without its
ring, with its ring closed on all layers, on Activ alone and on Metal1 alone, with a closed
Metal1 frame as the shield's tie, with the gap bridged by a Metal2 strap on two Via1 (and the
same strap without vias, which passes), a closed Metal3 loop far round the cell (and one beside
it, which passes), two spirals with one bad in either place, a garbled GDS, a missing GDS and
two top cells. Each limit has a case at it and one just past it.

## The planted fault spiral_shield_dropped

tests/faults/spiral_shield_dropped.patch leaves lna_lg's shield out and keeps its ring and leads.
Its [[fault]] builds with `make gds` and runs `make rules`. In spiral-faults the rule printed

    build/gds/lna_lg.gds: lna_lg: spiral at (0, 0) um: FAIL no shield under the spiral: Metal1 tied to its ring covers 0% of its footprint, at least 50% needed

and make exited 1, while the unpatched copy passed. Signoff's verdict was "PASS faults 3 of 3
items passed, 1992 s". In spiral-fault-signoff the patched layouts passed drc, lvs and pex, and
Magic's capacitance of lna_lg fell from 15.31 to 12.81 fF, so only the rule sees the fault.

## Run times

| job | time |
|---|---|
| `haven-sizer lna layout`, all five cells | 6 s |
| `make extracted`, three spirals (one kit LVS each) | 20 s |
| `make rules`, five layouts | under 1 s |
| spiral-signoff, drc, lvs and pex of five cells | 57 s |
| spiral-faults, three faults | 33 min, most of it the clean and planted spec runs of hbt_emitter_halved and a fresh venv in each copy |
| spiral-layout-tests | 51 s |
