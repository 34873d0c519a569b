# Review table

One row per finding of the plan's design review ("Design review of the plan", its table), with
the test or run that answers it and its state. A finding stays open until that test or run exists
and passes; the second review's cases are at the end.

| id | finding | test or run | state |
|---|---|---|---|
| DR-1 | the kit's LVS deck would misread our own spirals | pytest: the deck reads every drawn spiral's w, s, d, nr_r as sized, within 1% | open: no spiral is drawn yet (unbuilt:spiral_model, unbuilt:lna_layout) |
| DR-2 | halving le cannot move the HBT | Q1 is sized by Nx in blocks/lna/sizing.yaml (devices.q1.nx); tests/test_layout.py reads the emitter count back from the GDS (EmWind shapes = Nx); the schematic template prints le=0.9u fixed. The [[fault]] hbt_emitter_halved and the le-only miss row come with the LNA's sp bench | partly done: sizing by Nx done; fault open (unbuilt:fault_hbt_emitter_halved) |
| DR-3 | a layout-only Ls cut is an error, not a catch | [[fault]] ls_turns_cut (fails spec:s11_band) and ls_turns_cut_layout (fails lvs) | open (unbuilt:fault_ls_turns_cut) |
| DR-4 | NF source temperature | hand value F = 1 + (R/Rs)(T/290): haven_sizer.equations.noise_factor_resistor, tests/test_equations.py (2.88, 3.09, 3.49 dB at 0, 27, 85 C, to 0.005 dB). The ngspice .noise bench against it, within 0.05 dB | hand value written and tested; the noise bench is open (unbuilt:proof_nf_hand) |
| DR-5 | own extraction may hold under half of Magic's wiring C | pytest on the first layout with spirals: own wiring C against Magic's total | open (unbuilt:extraction) |
| DR-6 | bias mirror headroom at 1.14 V | bench bias (blocks/lna/benches/bias.sp.j2) on the extracted lna_bias at every locked corner and 0, 27, 85 C: row bias_saturation, the least VDS - VDSsat of every mirror and reference MOS at the corner's rail and at 1.14 V; row bias_ic, Q1's current within 10%; Q1's base-current drop matched by N (RF + RB) in QR's base path (docs/lna_bias.md) | saturation met (least margin in docs/lna_bias.md); Q1's current within 10% not met: a stretch row and miss:bias_ic |
| DR-7 | the highest reference current was never simulated | the locked corners slow_lowr and fast_highr in every run of bench bias: rows bias_idd, bias_saturation, bias_ic; the LNA's idd row comes with the LNA | bias cell run at both crossed corners; the highest bias current and Q1 current fall at the low-resistance corners (best, slow_lowr), docs/lna_bias.md; the LNA's idd is open (the LNA is not built) |
| DR-8 | P1dB length is set by the bias filter | row bias_settle: Q1's base settles within 2% in at most 5 ns after a 4 uA step of its base current, every corner, on extraction; pytest: 5 ns against 50 ns at one level within 0.1 dB and KLU against the default solver, with the p1db bench | settling met (docs/lna_bias.md); the p1db bench and its pytest are open |
| DR-9 | fault runs and builds were not budgeted | .ci/run wall time on this machine with the signoff run held to 2 cores (-j 2), below | measured, see below; one fault (f_not_omega, a command) is listed |
| DR-10 | 500 mismatch samples overrun one command | pytest: k_min on the bench grid against a 10 MHz grid at one point; make mc time recorded | open (unbuilt:proof_mc500) |

## Second review of the plan (cases 1 to 3)

| case | finding | test or run | state |
|---|---|---|---|
| 1 | a closed guard ring is a shorted turn round every spiral | blocks/lna/studies/ring_shorted_turn.sp (`make studies`): Q of Lg 15 falls to 6.6 in that run with the ring closed; the rule (a gap through every conducting layer, no closed loop round a spiral) is in the pending rows unbuilt:lna_layout and unbuilt:rule_spiral_shield | held; not built yet (no spiral is drawn) |
| 2 | supply rejection of the gain tested only at DC | row bias_ripple (bench bias, AC from VDD, 1 MHz to 5 GHz, limit 0.5 dB), binding; tests/test_ripple_check.py (AC against a transient at 200 MHz) | held (0.84 dB on the first bias cell, signoff run before the fix); fixed in lna_bias, 0.38 dB worst on extraction (signoff-bias, docs/lna_bias.md) |
| 3 | the extracted netlist has no wiring inductance | blocks/lna/studies/wiring_inductance.sp (`make studies`): 50 pH in each of the emitter and base paths takes S11 from -16.8 dB to -8.4 dB; the rule is in the pending row unbuilt:extraction | held; not built yet (no own extraction) |

Each case that held is written up in doc/design_review.rst.

## DR-9: CI wall time

| run | what ran | wall time |
|---|---|---|
| ci-fresh-1 (2026-12-23) | `.ci/run` on a fresh clone in /tmp with HOME an empty folder: venv, `make test` (23 tests), netlists and layout from source, `signoff run signoff/lna.toml -j 2` (lna_core only; lock N/A there, as no locked folder lies beside that clone) | 40 s |
| ci-fresh-3 (2026-12-23) | `.ci/run` on a fresh clone in /work with HOME an empty folder: venv, `make test` (128 tests), netlists and layouts of lna_core and lna_bias from source, `signoff run signoff/lna.toml -j 2` whole (lock, drc, lvs, pex, spec with bench bias at 15 corner points and 40 mismatch samples, the fault f_not_omega) | 332 s |
| ci-fresh-4 (2026-12-23) | as ci-fresh-3, the whole of `.ci/run` held to two cores (`taskset -c 0,1 .ci/run`) | 327 s |
| ci-fresh-6 (2026-12-23) | `bash .ci/run` on a fresh clone of commit 23141ad (after the review of the change), HOME an empty folder, held to two cores (`taskset -c 0,1`): 131 tests, both cells built from source, the whole signoff run; every own row figure equal to ci-fresh-3 | 312 s |
