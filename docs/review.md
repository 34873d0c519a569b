# Review table

One row per finding of the plan's design review ("Design review of the plan", its table), with
the test or run that answers it and its state. A finding stays open until that test or run exists
and passes; the second review's cases are at the end.

| id | finding | test or run | state |
|---|---|---|---|
| DR-1 | the kit's LVS deck would misread our own spirals | pytest: the deck reads every drawn spiral's w, s, d, nr_r as sized, within 1% | done: the probe spiral (tests/test_spiral_probe.py, docs/lna_spiral_probe.md) and the LNA's lna_lg, lna_ls and lna_ld are read as sized, 0 % apart (tests/test_spiral_layout.py test_kit_deck_reads_the_spiral_as_sized, run spiral-layout-tests, docs/lna_spiral_layout.md) |
| DR-2 | halving le cannot move the HBT | Q1 sized by Nx (blocks/lna/sizing.yaml); [[fault]] hbt_emitter_halved (tests/faults/hbt_emitter_halved.patch) on spec:s11_band, measured before it was declared (tests/test_faults.py, docs/lna_operating_point.md); the le-only patch tests/faults/hbt_le_halved.patch is a test case and miss:hbt_le_only | done; the le-only case is a listed miss, as planned |
| DR-3 | a layout-only Ls cut is an error, not a catch | [[fault]] ls_turns_cut (tests/faults/ls_turns_cut.patch, fails spec:s11_band/schematic) and ls_turns_cut_layout (tests/faults/ls_turns_cut_layout.patch, fails lvs:lna_ls), each measured before it was declared (run ls-faults, docs/lna_spirals.md) | done: the one-turn Ls cut leaves its leads alone and S11 rises to -3.46 dB at best 0 C; the layout-only cut fails lna_ls's LVS |
| DR-4 | NF source temperature | the noise bench holds its source at 290 K by a dtemp from the circuit temperature; tests/test_noise_bench.py reads a series 50 ohm at 2.88, 3.09, 3.49 dB at 0, 27, 85 C within 0.05 dB and the source's own 290 K (docs/lna_benches.md) | done |
| DR-5 | own extraction may hold under half of Magic's wiring C | signoff's pex of each cell with our own extracted netlist | partly: the spiral cells' own netlists (inductor2 with its oxide C as port capacitors) hold 33.10, 7.21 and 36.22 fF against Magic's 15.31, 2.33 and 16.56 fF, and pex passes (run spiral-signoff, docs/lna_spiral_layout.md); the whole LNA's wiring waits for its layout (unbuilt:extraction) |
| DR-6 | bias mirror headroom at 1.14 V | bench bias (blocks/lna/benches/bias.sp.j2) on the extracted lna_bias at every locked corner and 0, 27, 85 C: row bias_saturation, the least VDS - VDSsat of every mirror and reference MOS at the corner's rail and at 1.14 V; row bias_ic, Q1's current within 10%; Q1's base-current drop matched by N (RF + RB) in QR's base path (docs/lna_bias.md) | saturation met (least margin in docs/lna_bias.md); Q1's current within 10% not met: a stretch row and miss:bias_ic |
| DR-7 | the highest reference current was never simulated | the locked corners slow_lowr and fast_highr in every run of bench bias: rows bias_idd, bias_saturation, bias_ic; the LNA's idd row comes with the LNA | bias cell run at both crossed corners; the highest bias current and Q1 current fall at the low-resistance corners (best, slow_lowr), docs/lna_bias.md; the LNA's idd is open (the LNA is not built) |
| DR-8 | P1dB length is set by the bias filter | row bias_settle (bias cell); the p1db bench (16 levels of 5 ns, saves v(rfout) and i(VDD), prints idd_drift_pct); tests/test_p1db_bench.py: 5 ns against 50 ns within 0.1 dB, KLU against the default solver | done: the window error is at most 0.0068 dB over the corners with ideal inductors and 0.0039 dB on the spiral model (run spiral-full), and KLU and the default solver agree to every printed digit (docs/lna_p1db.md) |
| DR-9 | fault runs and builds were not budgeted | .ci/run wall time on this machine with the signoff run held to 2 cores (-j 2), below | measured, see below; one fault (f_not_omega, a command) is listed |
| DR-10 | 500 mismatch samples overrun one command | pytest: k_min on the bench grid against a 10 MHz grid at one point (tests/test_sp_bench.py); make mc time recorded | k_min grid check done; make mc open (unbuilt:proof_mc500) |
| DR-11 | supply rejection is lost through VCE, not only through Q1's current | own binding rows vce_q1 (op bench, 1.14 V) and ripple (ripple bench: every bias path at once, AC, with one frequency checked by a transient with an RF tone, tests/test_ripple_lna.py) | rows met on the schematic at every corner (docs/lna_operating_point.md); the transient check at 200 MHz reads 0.132 dB against the bench's 0.139 dB (within 10%). Below about 30 MHz the AC figure is unchecked (miss:bias_ripple_thermal) |
| DR-12 | the hand match puts rb on the wrong side of Cex | pytest: the hand sizes give S11 at most -15 dB on the kit's device at each candidate point (tests/test_hand_device.py) | done: blocks/lna/design.py sizes Cex and Lg from an AC run of the device (docs/lna_hand.md) |
| DR-13 | a three-turn Ls of 0.15 nH is below the kit PCell's floor | a drawn three-turn spiral through the kit's LVS deck reads nr_r = 3 and d as drawn | done: w = s = 2 um, d = 7.65 um, 0.156 nH at Q 4.9, DRC clean and read as drawn (make spiral-probe, docs/lna_spiral_probe.md) |
| DR-14 | M2's gate lead and the decoupling grounds take K below 1 | own binding row (k_min, s11_band) with a failing 50 pH stand-in and a zero-lead case equal to sp.k_min | partly: M2's gate is decoupled inside lna_core (RG, CG on the core's ground, DRC and LVS clean) and Ld's cold end locally (RDL, CDL); the row on $SIGNOFF_NETLIST waits for the own extraction (unbuilt:extraction) |
| DR-15 | RB costs NF, and its settling with Cin is not measured | own row p1db_settle on the p1db bench, which holds Cin and Lg | met on the schematic: 1.52 ns at most against 5 ns, with Cin cut to 0.25 pF (docs/lna_p1db.md); the extracted item waits for the layout |
| DR-16 | the optimiser never sees the drain capacitance that the layout adds | the re-centring loop run once on the first layout, in docs | partly: the benches take a parasitic file and the optimiser re-centres the tank on it (tests/test_optimise.py: 10 fF more at the drain, the peak back within 0.11% of f0, docs/lna_sizing.md); the loop on the first layout waits for the own extraction (unbuilt:extraction) |
| DR-17 | the K sweep stops at 56.2 GHz | pytest: a stand-in with a Q = 20 dip at 58 GHz is reported | done: the sp bench sweeps every 100 MHz to 60 GHz and reports the stand-in's dip (tests/test_sp_bench.py) |
| DR-18 | second simulations cannot catch a factor of 2 | the repairs below, each with its test | repaired, two cases listed as misses (below) |

## Second review of the plan (cases 1 to 3)

| case | finding | test or run | state |
|---|---|---|---|
| 1 | a closed guard ring is a shorted turn round every spiral | blocks/lna/studies/ring_shorted_turn.sp (`make studies`): Q of Lg 15 falls to 6.6 in that run with the ring closed; the spiral rule (haven_sizer/layout/spiral_rule.py, `make rules` in CI) fails on a spiral without shield or ring and on any closed conducting loop round it (tests/test_spiral_rule.py); the planted fault spiral_shield_dropped is a [[fault]] of signoff/lna.toml | held; the spiral cells are drawn with an open ring and pass the rule (docs/lna_spiral_layout.md); the whole LNA's layout waits for build step 5 (unbuilt:lna_layout) |
| 2 | supply rejection of the gain tested only at DC | row bias_ripple (bench bias, AC from VDD, 1 MHz to 5 GHz, limit 0.5 dB), binding; tests/test_ripple_check.py (AC against a transient at 200 MHz) | held (0.84 dB on the first bias cell, signoff run before the fix); fixed in lna_bias, 0.38 dB worst on extraction (signoff-bias, docs/lna_bias.md) |
| 3 | the extracted netlist has no wiring inductance | blocks/lna/studies/wiring_inductance.sp (`make studies`): 50 pH in each of the emitter and base paths takes S11 from -16.8 dB to -8.4 dB; the rule is in the pending row unbuilt:extraction | held; not built yet (no own extraction) |

Each case that held is written up in docs/design_review.md.

## DR-18: repairs of the review of build steps 1 and 2

Run make-test-1224: `make test` on 2026-12-24, 229 tests collected (131 before), 227 passed and 2
expected failures, each a listed miss.

| item | repair | test |
|---|---|---|
| bipolar noise factor | the input current generator enters at the base, so the deck models the hand formula's circuit; held to 1e-4 (8.4e-7 found) | tests/test_second_sim.py |
| transducer gain, input Q | an ideal stage (Rs, rb, Lg, Ct, gm, Ls, the drain tank, the wye into 50 ohm) against transducer_gain and q_input_matched within 1%; design.py calls q_input_matched | tests/test_second_sim.py |
| core ft | the bench's circuit and figure are macros shared with a check deck, which also finds where abs(h21) falls through 1 | tests/test_core_ft.py; the 5% case fails (116.7 against 156.2 GHz) and is miss:core_ft_unity |
| Q1's gm 91.6 against 116 mS | the model's high-injection knee (IKF 9 mA) takes 0.82 of it, self-heating and NF the rest | run q1-gm-typ, docs/lna_core_hand.md |
| bias bench figures | one load macro for the bench and its check decks; ripple compared in dB with a transient; settling read on both edges and tested on RC and RLC steps both ways; start-up tested on ramps of known delay; each replica margin against the device's own vds - vdss | tests/test_ripple_check.py, tests/test_bias_bench.py, tests/test_measure_steps.py; the ripple check at 10 MHz fails and is miss:bias_ripple_thermal |
| runner guards | an Error line after which ngspice prints its figure and exits 0, a failed meas ("failed!" is now an error), a non-zero exit: each fails with its message | tests/test_ngspice.py |
| just-past cases | rppd, rsil, rhigh and cap_cmim bounds, the pmos length, the finger grid (2.005 um), a width just below 0, a band from 22 to 19 GHz and a flat one, c_abs at 1, the wye's middle resistance at r_load, the ptap ring width, the EKV fit's 5% residual | tests/test_sizing.py, tests/test_spec.py, tests/test_equations.py, tests/test_bias_hand.py |
| garbled input | two rows of one name, a corner with no name, an empty or non-list rows table, match_with_loss unsettled after its passes, and pick_cex stopping on any failure but "no match", whose points it counts (both functions later gave way to the device search of DR-12, whose own searches have pass counts) | tests/test_spec.py, tests/test_design.py |
| mutant survivors | each of the 12 distinct survivors has a test that kills it (below) | the tests named above, tests/test_report.py, tests/test_layout.py |
| fresh clone | make gds depends on netlists; the layout takes the netlist folder from the command line, refuses to start without it and writes each GDS under a temporary name first; the layout test renders into its own temporary folder; .ci/run runs make hand-core studies | tests/test_layout.py, .ci/run |
| pending rows | miss:bias_mc_ic gives the corners (run mc-bias-corners, docs/lna_bias.md) | signoff/pending |
| docs and style | docs/design_review.md replaces the reStructuredText file; module docstrings and deck headers removed; layout numbers named by their rule | none |

The 12 survivors were applied again one at a time to a copy of the tree on 2026-12-24 with
`python -m pytest -q -x` as the judge: all 12 were killed. The cli.py `parents=True` survivor no
longer exists, because the layout command now refuses to run without the netlist folder, so the
build folder always exists there; the same mutant in netlist.py's render_folder was tried instead
and killed. No new mutant draw was made at this review.


## Review of the LNA on its schematic (DR-19 to DR-31)

| id | finding | test or run | state |
|---|---|---|---|
| DR-19 | M2's gate loop resonates above the K window | XRGM (rppd 20 x 0.5 um, 10.00 ohm at typ, 27 C, run rgm-res) in series at M2's gate inside the loop, CG's plate on a pad column over it; lna_core DRC, LVS and pex clean (runs loop-build, loop-signoff, docs/lna_core_layout.md); own binding row k_wide on bench kwide, 1 to 120 GHz every 100 MHz with the layout budget; tests/test_parasitics.py: the copy without XRGM (tests/faults/gate_damping_dropped.patch) reads K below 1 at slow_lowr, 0 C and zero leads give the sp bench's k_min; [[fault]] gate_damping_dropped on spec:k_wide/schematic; the models' stated ranges in docs/lna_stability.md | k_wide met on the schematic at all 15 points, least 2.93 at 113.6 GHz, slow_lowr 0 C (kwide-rgm); without XRGM -0.080 at 86.8 GHz (kwide-undamped); the extracted item is not met, its reason in signoff/pending (lna:spec:k_wide) |
| DR-20 | the spirals' series R is optimistic | inductor2 takes rscale and lscale, Python and SPICE equal at other scales (tests/test_spiral.py); own binding rows s21_rmargin, s11_rmargin and nf_rmargin on benches sp_margin and noise_margin, every spiral's R at 1.6 times with the layout budget; current crowding and proximity weighed and left out, with the numbers, and the model against the kit's one-turn estimate (docs/lna_spirals.md, runs spiral-crowding, spiral-kit) | s11_rmargin and nf_rmargin met on the schematic (-11.08 dB and 4.00 dB at worst 85 C, run rows-final); s21_rmargin not met, 7.24 dB at fast_highr 85 C, and stands pending with its figure until the design point is re-sized (issue 17); the extracted items wait for the layout |
| DR-21 | "50 ohm out" holds at one frequency | issue 17 (the wye) | open: miss:s22_band |
| DR-22 | the input match has no room for the emitter return | blocks/lna/layout_budget.yaml with its places and its wiring (blocks/lna/layout_budget.py, budget-wiring); `make budget` (budget-rows, docs/lna_budget.md); tests/test_layout_budget.py: S11 at best, 0 C worsens with the emitter lead at 0, 15, 30, 45 pH (-11.37, -11.11, -10.74, -10.29 dB, run emitter-lead); a budget file with a negative value, an unknown net or a missing section fails with file and key (tests/test_parasitics.py) | the budget and its tests done; with the budget every binding row of cell lna is met but s21_f0, 7.96 dB at fast_highr 85 C, and s21_rmargin (budget-rows, docs/lna_budget.md); the drain tank is re-centred for the budget with the design point (issue 17) |
| DR-23 | Ls at Q 5.7 spends its loss in vias | Ls candidates side by side with the budget and the margin (make ls-candidates, docs/lna_spirals.md); the chosen Ls drawn, DRC, LVS and pex clean; [[fault]] ls_turns_cut (spec:s11_band/schematic) and ls_turns_cut_layout (lvs:lna_ls); each spiral's closed forms against the Greenhouse sum (run spiral-forms) and the rows at the sum's L (budget-rows, `--spiral-l sum`) | done: Ls is one turn, w 4, s 2, d 60.22 um (run ls-candidates): worst NF with the budget 3.66 against 3.90 dB and with the margin 3.97 against 4.34 dB; both faults measured before they were declared (run ls-faults); the current sheet lies 9 to 22 % above the sum for every spiral, and at the sum's L every binding row of cell lna is met with the budget (budget-rows) |
| DR-24 | the optimiser does not reach a design from the hand sizes | TPE in the designer's coordinates (Nx, current, Cin, C2, the match's resistance) with Lg and Cex from the device's AC run and Ld re-centred on the S21 peak (blocks/lna/search.py); the screen, the two tiers, batches on --jobs, failed trials told at -10 (tests/test_optimise.py: the screen just within and just past its reach, two jobs against one, the tiers in both orders, the late benches, a short study from the hand sizes); `make bench-search` (bench-search-1, docs/lna_sizing.md, "Trials to the first design"); a higher match resistance takes less Cex on the kit's device (tests/test_design.py) | every designer seed reached a design that meets every binding row with the budget, at trials 23, 12 and 10 of 60 (bench-search-1); TPE on the raw tunables at trial 39 with seed 3 and none in 60 with seeds 1 and 2, the random sampler none in 60 with any seed (bench-search-2); the same study's trials on 2 and 4 cores equal, 47.7 and 32.1 s per trial (timing-2-cores, timing-4-cores, docs/lna_sizing.md) |
| DR-25 | the engine holds the LNA | blocks/lna/search.yaml and search.py hold the tunables, ranges, grids, cells, designer's coordinates and rules (haven_sizer/block.py); optimise.py and runner.py take a block and name no cell, tunable or path of the LNA; tests/test_block.py: an unknown key, a range with low above high, a step of 0 or below, a tunable reaching no cell, each failing with file and key; tests/cases/rc_block sized by the command with no engine edit (test_a_small_block_is_sized_with_no_engine_edit) | done |
| DR-26 | the block's ground is ngspice's global node | the ground is VSS in every template, cell, layout label, port list of signoff/lna.toml, places file and test case; the renderer and the places file refuse a net gnd in any case (tests/test_ground.py: GND, gnd and Gnd fail, GNDA and VSS_GND pass, in `make netlists` and in the batch runner); tests/test_ground.py: 100 ohm between VSS and the bench ground moves Idd and Q1's VCE, 40 pH moves k_min and S11, and on a twin with VSS renamed GND neither moves (run vss-ground-tests, docs/lna_benches.md); the common ground lead GROUND at lna's port VSS in the budget, 12 pH from a TopMetal1 plane (budget-wiring-2), with k_wide, S11 and S21 at 0, 10, 12 and 20 pH (ground-lead, docs/lna_budget.md); LS drawn again for the one-turn Ls on the floorplan, 12.68 pH (test_the_ls_lead_runs_from_the_emitter_to_ls_and_back_to_the_ring) | the ground renamed and guarded; every cell drawn again with the VSS label (DRC, LVS and pex in CI); with the ground lead at its budget k_wide holds (1.33) and s11_rmargin (-10.47 dB), and the sp bench's S11 over the band with the budget misses by 0.02 dB at slow_lowr 0 C (ground-lead, budget-rows-2): written in pending under s11_band, the design point of issue 17 is chosen with it |
| DR-27 | coupling between spirals is in no budget, bench or extraction | coupling_k in the budget and the places file; k of each pair from the floorplan by the filament sum (blocks/lna/layout_budget.py, budget-wiring-2); K lines at the deck's top level in the splice and the templates, held equal (test_the_lna_spliced_equals_the_lna_rendered_with_the_budget); k(Lg, Ld) = +-0.01 moves s11_band (-11.86 to -10.86 and -8.80 dB, best 0 C); a K of magnitude 1, a garbled factor, an unknown pair, a spiral not in the netlist and a deck without the top instance each fail the command (tests/test_parasitics.py); two far coplanar loops against the dipole formula, both senses (tests/test_layout_budget.py) | done in the budget and the benches: Lg-Ld -0.0030 at 55.6 um between the rings, Lg-Ls -0.0085, Ls-Ld -0.0079 (docs/lna_budget.md); extraction writing k from the drawn positions is issue 19's |
| DR-28 | Ld's cold end is an ideal ground | XCDL and CG as cap_rfcmim with their feeds in the sizing, the bulk on VSS (blocks/lna/templates/capacitors.jinja); lna_core draws CG with the kit's rfcmim PCell, DRC, LVS and pex in CI; every MIM's RF current at f0 against Ld's at every corner, the line at a tenth (make mim-currents, run mim-currents-1, tests/test_rf_capacitors.py); S21, S11, NF and k_wide with each model for XCDL and CG (make mim-models, run mim-models-1; docs/lna_rf_capacitors.md) | done: XCDL's RF model takes 0.71 dB off the worst S21 with the budget (6.90 dB at fast_highr 85 C, budget-rows-3), CG's lifts k_wide from 1.33 to 1.48; XCSUP and the bias MIMs carry under 3 % of Ld's current and stay cap_cmim; s21_f0 and s21_rmargin with the budget wait for issue 17's re-centred Ld (signoff/pending); the p1db check's first level against .ac is a listed miss (miss:p1db_gain_ac) |
| DR-29 | the rows hang on which closed form gives the spirals' L | the command benches kwide, sp_margin and noise_margin run at the current-sheet L and at the Greenhouse sum and print the worse on each row's side (`--both-l`, `--worse`, haven_sizer/parasitics.py); tests/test_parasitics.py: the worse in both orders, a failed run at the sum, a figure printed at one L only, a worse list naming a figure not printed, a garbled list, and the margin bench at fast_highr 85 C (6.30 dB at the sheet, 8.71 dB at the sum with XCDL as cap_rfcmim); the optimiser runs the same benches at both L (search.yaml `both_l`) and takes the worse (tests/test_optimise.py) | done: every row that carries the budget takes the worse L; s21_rmargin misses at the sheet L with both figures in signoff/pending |
| DR-30 | Q1 runs below its model's fitted VCE | own binding row vce_q1_fit, op.vce_q1_low_v at least 0.40 V with VDD at 1.14 V at every corner and 0, 27 and 85 C (signoff/lna.toml), in the optimiser's objective like every binding row | open: 0.359 V at slow_lowr 0 C (budget-rows-2), in signoff/pending; the design point of issue 17 re-centres VCAS against it |
| DR-31 | S11 under mismatch is bound by no row | own binding row mc_s11, sp.s11_band_db at most -10 dB in the 40 mismatch samples of mc_s21 (signoff/lna.toml) | met on the schematic: -12.27 dB at worst (typ, sample 13), -14.91 dB at best, in the 40 samples with XCDL and CG as cap_rfcmim (run ci-fresh-19; -11.95 dB before them, ci-fresh-18); the extracted item waits for the layout (signoff/pending) |
| issue 28 | the signed-off cells' extraction under the schematic top level fails s21_f0, s11_band and, with the ground lead, rollet_k and k_wide | none: documents only | open: reasons in signoff/pending; cells re-centred with the LNA's layout |

### Survivors of the review's mutant draws

Each of the 21 survivors (seeds 20261225 and 424242) was applied to a copy of the tree and judged
with `python -m pytest -q -x` on the test files named. 17 are killed by a test; four change
nothing the product can do and stand as miss rows.

| mutant | killed by, or why no test can |
|---|---|
| design.py, l_s_largest_h: `r_source - q1_rbx` to `+` | tests/test_design.py test_largest_ls_is_equation_4s_bound_with_rb_taken_off_the_port |
| design.py, the printed sign of an impedance | tests/test_design.py test_impedance_prints_the_sign_of_its_rounded_reactance |
| cli.py, `lna size` output folder `or` to `and` | tests/test_optimise.py test_size_command_writes_into_out_or_else_build_size |
| optimise.py, trials still running at resume | tests/test_optimise.py test_report_counts_a_trial_left_running |
| runner.py, grouping by deck text `sort_keys=False` | none: every candidate's sizing is a copy of one sizing.yaml with values written to keys it has, so key order never differs (miss:mutant_runner_sort_keys) |
| runner.py, the bench's candidate draw | tests/test_runner.py test_samples_draw_emitters_either_side_of_the_sizing |
| spiral.py, the skin-depth branch | tests/test_spiral.py test_a_strip_narrower_than_two_skin_depths_keeps_its_dc_resistance and the SPICE comparison at 5 GHz; no drawable width reaches the branch at f0 (twice the skin depth is 1.27 um against the least width of 2 um) |
| equations.py, ekv_f above x = 80 | tests/test_equations.py test_ekv_f_keeps_its_strong_inversion_form_past_x_80 |
| netlist.py, `a - b` to `a + b` and `reflected` | tests/test_netlist.py test_parameter_expressions_in_either_order |
| spec.py, a temperature list that is no list | tests/test_spec.py test_temperatures_must_be_a_list_of_at_least_one |
| spiral.py, via reach `a_in + inset` to `-` | none: the diagonal limit lies 0.914 w - 657 nm beyond the flat's, 1173 nm at w = 2 um, so it never binds at a drawable width (miss:mutant_spiral_via_reach) |
| design.py, the Cex search's secant step | tests/test_design.py test_search_takes_the_secant_once_the_root_is_bracketed |
| design.py, `nf - nf_min` to `+` | tests/test_design.py test_nf_gap_is_nf_less_nfmin |
| optimise.py, Nx continuous | tests/test_optimise.py test_polish_spends_its_evaluations_on_the_continuous_tunables |
| optimise.py, Outcome `frozen=False` | none: nothing assigns to an Outcome or hashes one (miss:mutant_outcome_frozen) |
| optimise.py, the polish's guard `or` to `and` | tests/test_optimise.py test_no_polish_after_a_search_whose_every_trial_failed |
| optimise.py, history scale `high - low < 1e-9` to `>` | tests/test_optimise.py test_history_scale_spans_the_margins_and_zero |
| optimise.py, report trials `deepcopy=True` | none: the report reads only each trial's state, which a copy carries unchanged (miss:mutant_report_deepcopy) |
| runner.py, `reasons[:2]` to `[:1]` | tests/test_runner.py test_a_candidate_failed_at_many_points_names_the_first_two |
| runner.py, `exist_ok=True` to `False` | tests/test_runner.py test_the_reference_runs_again_into_a_folder_it_has_used |

Tests that start the engine in a subprocess (tests/test_layout.py, tests/test_spiral_layout.py,
tests/test_spiral_rule.py, tests/test_parasitics.py) put the tree that holds the test file first
on PYTHONPATH, so a mutated copy is what they import; a mutant that only a subprocess can see
(spiral_rule.py's `sys.exit(main())` to `main()`) was killed that way in a copy whose venv points
at another tree.


### Survivors of the draws of issue 23 (seeds 20261225 and 20261228)

Each was applied in place, the new test run and seen to fail, and the file restored, once before
the engine's modules were moved and once after (run mutant-tests-23, 2026-12-25).

| mutant | killed by, or why no test can |
|---|---|
| design.py hand_start, `+ 1/(jwCin)` to `-` | tests/test_design.py test_hand_start_zin_equals_an_ac_run_of_its_loop: an ngspice AC run of the same loop (tests/cases/ngspice/hand_start_zin.sp.j2) within 1 mohm; the mutant reads 61.8 ohm of reactance against 0 |
| block.py Tunable, `(value - low)` to `+` | tests/test_block.py test_a_grid_runs_from_its_low_end_not_from_zero |
| parasitics.py `_word`, `or` to `and` | tests/test_parasitics.py test_a_name_holding_a_space_or_no_letter_fails |
| sizing.py, the design and the devices checks `or` to `and` | tests/test_sizing.py test_a_design_or_devices_section_that_is_no_mapping_fails |
| parasitics.py, `--places` optional | tests/test_parasitics.py test_command_bench_without_its_places_file_fails |
| optimise.py, the SQLite check `and` to `or` | tests/test_optimise.py test_an_sqlite_url_makes_its_folder_and_a_postgresql_url_makes_none |
| optimise.py, `rmtree(..., ignore_errors=False)` | tests/test_optimise.py test_a_run_folder_that_cannot_be_removed_leaves_the_trial_its_result |
| optimise.py, the history's trial numbers, flat-range guard and x scale | tests/test_optimise.py test_history_of_misses_alone_reads_off_its_marks (and test_history_marks_sit_at_their_trial_numbers) |
| spiral.py, `scale = min(...)` for `max` | tests/test_spiral.py test_filaments_within_a_billionth_of_the_longer_ones_length_overlap |
| spiral.py on_top, `nr_r - 2 + crossing` for `- crossing` | none: the two differ by 2 crossing, so their parity never differs (miss:mutant_spiral_on_top_parity) |
| the via reach's diagonal, `+ (a_in + inset + ...)` | none: the diagonal limit never binds at a drawable width (miss:mutant_spiral_via_reach) |
| optimise.py polish, `get_trials(deepcopy=True)` | none: the polish reads only what a copy carries unchanged (miss:mutant_polish_deepcopy) |

The import circles are gone: split_control and echoed_figures live in haven_sizer/deck_text.py,
the spirals' drawing rules in haven_sizer/spiral_drawing.py, and tests/test_imports.py reads every
module's imports (inside functions too) and fails on any circle, with a planted one in
tests/cases/imports/circle.

## DR-9: CI wall time

| run | what ran | wall time |
|---|---|---|
| ci-fresh-1 (2026-12-23) | `.ci/run` on a fresh clone in /tmp with HOME an empty folder: venv, `make test` (23 tests), netlists and layout from source, `signoff run signoff/lna.toml -j 2` (lna_core only; lock N/A there, as no locked folder lies beside that clone) | 40 s |
| ci-fresh-3 (2026-12-23) | `.ci/run` on a fresh clone in /work with HOME an empty folder: venv, `make test` (128 tests), netlists and layouts of lna_core and lna_bias from source, `signoff run signoff/lna.toml -j 2` whole (lock, drc, lvs, pex, spec with bench bias at 15 corner points and 40 mismatch samples, the fault f_not_omega) | 332 s |
| ci-fresh-4 (2026-12-23) | as ci-fresh-3, the whole of `.ci/run` held to two cores (`taskset -c 0,1 .ci/run`) | 327 s |
| ci-fresh-6 (2026-12-23) | `bash .ci/run` on a fresh clone of commit 23141ad (after the review of the change), HOME an empty folder, held to two cores (`taskset -c 0,1`): 131 tests, both cells built from source, the whole signoff run; every own row figure equal to ci-fresh-3 | 312 s |
| ci-fresh-7 (2026-12-24) | `bash .ci/run` on a fresh clone of commit 9b30930 (the DR-18 repairs), HOME an empty folder, held to two cores (`taskset -c 0,1`): 229 tests, both cells and `make hand-core studies` from source, the whole signoff run. Other simulations shared the two cores during this run, so the time is an upper figure | 470 s |
| ci-fresh-8 (2026-12-24) | `bash .ci/run` on a fresh clone of commit 708457c (the whole LNA on its schematic), HOME an empty folder, held to two cores (`taskset -c 0,1`): 500 tests and 3 expected failures, the netlists, both cells' layouts, `make hand-core studies touchstone`, and the whole signoff run with the op, sp, noise, supply, ripple and p1db benches at 15 corner points and 40 mismatch samples and two faults. Nothing else ran beside it | 1182 s |
| ci-fresh-9 (2026-12-24) | `bash .ci/run` on a fresh clone of commit 457a646 (the batch runner and the optimiser), HOME an empty folder, held to two cores (`taskset -c 0,1`): 626 tests and 3 expected failures, then the same build and signoff run as ci-fresh-8. Two other jobs shared the two cores during this run, so the time is an upper figure | 1322 s |
| ci-fresh-10 (2026-12-24) | `bash .ci/run` on a fresh clone of commit e6afda8 (the spiral model and the spiral cells), HOME an empty folder, held to two cores (`taskset -c 0,1`): 781 tests and 3 expected failures, the netlists, the five cells' layouts, our own extracted netlists of the three spirals, `make rules`, `make hand-core studies touchstone`, and the whole signoff run with drc, lvs and pex of five cells and three faults. Nothing else ran beside it | 1203 s |
| ci-fresh-11 (2026-12-24) | `bash .ci/run` on a fresh clone of commit 3ba0630 (the layer numbers in one table, one evaluation loop in the runner), HOME an empty folder, held to two cores (`taskset -c 0,1`): the same tests, build and signoff run as ci-fresh-10, every row figure equal to it. Nothing else ran beside it | 1246 s |
| ci-fresh-13 (2026-12-24) | `bash .ci/run` on a fresh clone of commit a7f8efa (XRGM at M2's gate, the layout budget and its rows k_wide, s21_rmargin, s11_rmargin and nf_rmargin as command benches, the one-turn Ls, the mutant tests), HOME an empty folder, held to two cores (`taskset -c 0,1`): 958 tests and 3 expected failures, the netlists, five layouts, `make rules`, `make hand-core studies touchstone`, and the whole signoff run with drc, lvs and pex of five cells, spec 23 of 41 items passed with every failing item on signoff/pending, and six faults. Last line SIGNOFF OPEN. A run before it (ci-fresh-12, commit 9803d96) ended SIGNOFF FAIL, because the pending row of s21_rmargin did not cover its schematic item | 1083 s |
| ci-fresh-14 (2026-12-24) | `bash .ci/run` on a fresh clone of commit ada9ebd (the tests' block scripts loaded by one helper), HOME an empty folder, held to two cores (`taskset -c 0,1`): the same tests, build and signoff run as ci-fresh-13, 958 passed and 3 expected failures, spec 23 of 41 items, faults 6 of 6, SIGNOFF OPEN | 1018 s |
| ci-fresh-16 (2026-12-25) | `bash .ci/run` on a fresh clone of commit 51f62a6 (issues 16 and 22: the sizing search on the block's search file, the ground VSS, the common ground lead and the coupling in the budget), HOME an empty folder, held to two cores (`taskset -c 4,5`) with other runs on the other cores: 1095 tests and 3 expected failures, the netlists, five layouts drawn again with the VSS label, `make rules`, `make hand-core studies touchstone`, and the whole signoff run: drc 5 of 5, lvs 10 of 10, pex 5 of 5, spec 23 of 41 items, faults 6 of 6, SIGNOFF OPEN | 1098 s |
| ci-fresh-17 (2026-12-25) | `bash .ci/run` on a fresh clone of commit 78b39e8 (issues 16 and 22 with the budget's rows and pending figures), HOME an empty folder, held to two cores (`taskset -c 0,1`) with other runs on the other cores: 1095 tests and 3 expected failures, the same build and signoff run as ci-fresh-16, SIGNOFF OPEN | 1020 s |
| ci-fresh-18 (2026-12-25) | `bash .ci/run` on a fresh clone of commit 17fd7c8 (the rows that carry the budget at both closed-form L, vce_q1_fit, mc_s11), HOME an empty folder, held to two cores (`taskset -c 0,1`) with other runs on the other cores: the same build and signoff run as ci-fresh-17 with the three margin commands run at both L, spec 24 of 45 items, faults 6 of 6, SIGNOFF OPEN | 1070 s |
| ci-fresh-19 (2026-12-25) | `bash .ci/run` on a fresh clone of commit 3b2f8f7 (issue 23: the RF MIMs, the rows at both L, vce_q1_fit and mc_s11, the mutant tests, the import circles gone), HOME an empty folder, held to two cores (`taskset -c 0,1`): 1161 tests and 4 expected failures, the netlists, five layouts with lna_core's CG drawn from the rfcmim PCell, `make rules`, `make hand-core studies touchstone`, and the whole signoff run: drc 5 of 5, lvs 10 of 10, pex 5 of 5, spec 24 of 45 items, faults 6 of 6, SIGNOFF OPEN | 1122 s |
| ci-fresh-20 (2026-12-25) | `bash .ci/run` on a fresh clone of commit 9d1eeaf (the figures of ci-fresh-19 written into signoff/pending and this table), HOME an empty folder, held to two cores (`taskset -c 0,1`): the same build and signoff run as ci-fresh-19, SIGNOFF OPEN | 1158 s |
| ci-fresh-21 (2026-12-25) | `bash .ci/run` on a fresh clone of commit 57c12e0 (studies ground-lead and mim-models take their worst rows from the budget's run), HOME an empty folder, held to two cores (`taskset -c 0,1`): 1162 tests and 4 expected failures, the same build and signoff run as ci-fresh-19: drc 5 of 5, lvs 10 of 10, pex 5 of 5, spec 24 of 45 items, faults 6 of 6, SIGNOFF OPEN | 1028 s |
