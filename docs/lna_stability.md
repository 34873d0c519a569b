# LNA stability to 120 GHz

The specification holds Rollet's K above 1 from 1 to 60 GHz (row rollet_k). M2's gate loop, CG
with its strap to the gate and its ground path, resonates with M2's gate capacitance near
90 GHz, above that window (DR-19). We hold K above 1 from 1 to 120 GHz with an own binding row,
k_wide, on the LNA's schematic with the layout budget's leads in place (docs/lna_budget.md). With
the signed-off lna_core's extraction in place of its schematic, the budget's common ground lead
takes K below 1, at typ as at the extreme corners, through the drawn coupling from DRAIN to COL
across M2, which the budget does not hold. The loop is damped by XRGM, 10 ohm of rppd in series
at M2's gate inside the loop (docs/lna_core_layout.md).

## Runs named on this page

| run | what it is |
|---|---|
| kwide-rgm | `signoff sim signoff/lna.toml kwide --corner C --schematic` for each of the five locked corners on 2026-12-24, commit 2bb796e with the one-turn Ls: the kwide bench (1 to 120 GHz every 100 MHz) through its command, with blocks/lna/layout_budget.yaml, at 0, 27 and 85 C |
| kwide-undamped | the same in a copy of the tree with tests/faults/gate_damping_dropped.patch applied (XRGM left out, the strap lead on M2's gate) |
| kwide-model-switches | kwide-rgm's command at slow_lowr and typ, 0 C, in copies whose lna_core gives Q1 sw_nqs=1, M2 rfmode=1, or both; with and without the patch |
| kwide-tests | `pytest tests/test_parasitics.py` on 2026-12-24: the zero-lead case and the undamped copy |

## The row

| row | figure | limit | bench |
|---|---|---|---|
| k_wide | kwide.k_wide_min | at least 1 | blocks/lna/benches/kwide.sp.j2, `sp lin 1191 1e9 120e9`; K = (1 - abs(S11)^2 - abs(S22)^2 + abs(delta)^2) / (2 abs(S12 S21)) at every point; the command puts the layout budget into signoff's cells (haven_sizer/parasitics.py) |

The bench also prints where K is least (k_wide_min_ghz) and the least K over the specification's
window from the same sweep (k_window_min). With zero leads k_window_min equals the sp bench's
k_min to 1e-6 at slow_lowr, 0 C (kwide-tests), because both read the same 100 MHz grid.

## Results

| case | least K, 1 to 120 GHz | where | least K, 1 to 60 GHz |
|---|---|---|---|
| XRGM, layout budget (kwide-rgm), worst of 15 points | 2.93 | 113.6 GHz, slow_lowr 0 C | 6.50 (slow_lowr 0 C) |
| no XRGM, layout budget (kwide-undamped), worst of 15 points | -0.080 | 86.8 GHz, slow_lowr 0 C | 2.05 |
| no XRGM, layout budget, its best point | 0.889 | 91.7 GHz, fast_highr 85 C | 5.42 |

Without XRGM K falls below 1 at every one of the 15 points, between 82.8 and 94.5 GHz, while the
specification's window still reads K of 2.0 or more: row rollet_k can't see the loop. With
XRGM the least K lies between 111 and 120 GHz at every point. With the three-turn Ls of the
parent design the least K was 4.59, at the sweep's top end (kwide-rgm's command on commit
636f115). The one-turn Ls, 19.8 fF to its shield, came with the dip near 113 GHz; which
element sets it was not traced. K above 120 GHz is not known from this row.

## What the kit's models are stated to hold

Neither model file states a frequency range.

- npn13G2 (libs.tech/ngspice/models/sg13g2_hbt_mod.lib, the model's header): VBIC 1.15 fitted to
  forward Gummel (VBE 0.3 to 1.04 V) and forward output (VCE 0.4 to 2.0 V) measurements at 27 C.
  The stated range is IC below 3 mA per emitter, VBE 0.65 to 0.96 V, VCE 0.4 to 2.0 V, -40 to
  125 C and Nx 1 to 10. The excess-phase delay (td, 0.28 ps) is off unless sw_nqs = 1.
- sg13_lv_nmos (libs.tech/ngspice/models/cornerMOSlv.lib, header; sg13g2_moslv_mod.lib): PSP
  103.6, stated for L 0.13 to 10 um and W 0.15 to 10 um. Its default rfmode = 0 has no gate
  resistance, no non-quasi-static charge and no substrate network (rshg, rgo, swnqs and rbulko
  are all rfmode times a value in sg13g2_moslv_parm.lib). rfmode = 1 selects the parameter set
  of the kit's RF transistor, which also moves the effective length and width.

Note that Q1's VCE at the lowest rail (row vce_q1, at least 0.30 V) lies below the HBT model's
stated 0.4 V.

What that means for k_wide: neither model states the frequencies it holds to, so the row is a
check of the circuit as modelled, not a prediction of the K that would be measured at
90 GHz. kwide-model-switches shows which way the model's simplifications push it:

| case | as drawn | Q1 sw_nqs = 1 | M2 rfmode = 1 | both |
|---|---|---|---|---|
| XRGM, slow_lowr 0 C | 2.93 at 113.6 GHz | 2.67 at 114.7 GHz | 3.57 at 120 GHz | 3.18 at 120 GHz |
| XRGM, typ 0 C | 3.80 at 115.4 GHz | 3.72 at 115.7 GHz | 4.12 at 119.6 GHz | 4.01 at 119.4 GHz |
| no XRGM, slow_lowr 0 C | -0.080 at 86.8 GHz | -0.089 at 86.7 GHz | 4.06 at 120 GHz | 3.59 at 120 GHz |
| no XRGM, typ 0 C | 0.340 at 87.2 GHz | 0.343 at 87.2 GHz | 4.68 at 120 GHz | 4.56 at 120 GHz |

M2's own gate resistance in the RF parameter set damps the loop by itself, so the default model
is the pessimistic one for the gate loop. Q1's excess phase lowers the least K with XRGM by
about 0.3 at slow_lowr. M2 is drawn as the kit's plain nmos, whose netlist takes
rfmode = 0, and we do not lean on a gate resistance that the drawn device's model lacks: XRGM
holds K above 1 with either set.
