# LNA sizing search

The LNA's design point is found by a search of our own (haven_sizer/optimise.py, `haven-sizer lna
size`, `make size`). The engine reads the block's search space from the block: blocks/lna/search.yaml
names the tunables, their ranges and grids, the cells each reaches, the designer's coordinates,
the screen and the stretch rows, and blocks/lna/search.py holds the rules that complete a sizing
from them (haven_sizer/block.py loads both). optuna's TPE sampler searches the designer's
coordinates (Q1's emitters and current, Cin and the output capacitor); for each draw the block's
rules set MPO's fingers, take Lg and Cex from the device's own AC run and re-centre Ld on the S21
peak. Every binding row runs on the schematic with the layout budget at every locked corner and
temperature through the batch runner, trials are ranked in two tiers (binding rows, then the
stretch rows), and a count-limited Nelder-Mead polish from scipy follows on the continuous
coordinates. The result goes to build/size/lna.yaml and build/size/report.md. Promoting it to
blocks/lna/sizing.yaml is a commit of its own whose chosen_by names the run.

## Batch runner

haven_sizer.runner measures candidate sizings on the signoff benches without starting ngspice for
each candidate. For each point (corner and temperature) one ngspice process loads each bench's
circuit once, with the corner's .lib lines, and applies every candidate to it with `alterparam`
and `reset`. The bench's own control lines then run unchanged, and its figures are read as the
bench prints them and named BENCH.NAME.

| name | what it is |
|---|---|
| `evaluate(root, candidates, points, benches, jobs=1, run_root=None, parasitics=None)` | one result per candidate, in order: `{(corner, temp): {"BENCH.NAME": value}}` for every point, or a `CandidateFailed` |
| `evaluate_fresh(...)` | the same results from one ngspice process per candidate, point and bench, the reference of the tests and of `make bench-size` |
| `tunables(sized)` | the sizing's tunables by dotted key |
| `CandidateFailed` | `.reason` says why, `.candidate` is the candidate's index in the call |

A candidate is a mapping of tunables (dotted keys of blocks/lna/sizing.yaml) over the committed
sizing. A whole sizing is taken too if every value other than its tunables is what its tunables
give.

### Tunables and the values that follow them

| key | ngspice parameter | what follows |
|---|---|---|
| inductors.lg.d_um, inductors.ld.d_um | lg_d_um, ld_d_um | the spiral model's L, R and C (w, s and turns stay as sized) |
| devices.cex.w_um, devices.c2.w_um, devices.cin.w_um | cex_w_um, c2_w_um, cin_w_um | l_um = w_um (cex_l_um and so on) |
| devices.q1.nx | q1_nx | rqbf.l_um and rqbb.l_um, N times RF and RB in squares |
| devices.mpo.ng | mpo_ng | mpo.w_um, at the sizing's 15 um finger |

design.ic_q1_ma follows Nx times MPO's fingers as well. It stays a plain number, because the bias
bench prints it into its control lines and the core bench into a `.param` line. The rules are
those of the search and of the operating-point study.

A candidate is taken as the netlist prints it, with lengths on the 1 nm grid and inductances to
six digits. It is checked like the sizing file (the kit's bounds and the MOS finger grid) before
any run. A key that is no tunable, a value that is no finite number, or a fraction where a whole
number is due makes the candidate a CandidateFailed, and no ngspice process starts for it.

### Parameter mode

The cell templates print lengths with `length()` and other values with `value()`
(haven_sizer.netlist). Given plain numbers they print exactly what they printed before, so
`make netlists` writes the same text. For the runner, the cells are rendered from a sizing in which each
key above is an ngspice parameter, and the same lines print `w={cex_w_um*1e-06}` and `Nx={q1_nx}`.
lna_core.spice.j2 keeps its committed lines, because the planted fault hbt_le_halved patches them.
There Q1's Nx prints as `{q1_nx}` on its own, and M2, RG and CG are no parameters. A parameter that
a template formats as a number stops the rendering with an error. The scale must sit inside the
braces. ngspice 45 leaves a suffix after a brace expression as a token of its own, so an
sg13_lv_nmos given `w={mw}u` was `mw` metres wide with no warning, and an R line with `{r}k` stops
with "unknown parameter (k)" (suffix-probe).

### What alterparam and reset change

In ngspice 45 a `reset` after `alterparam` parses the whole stored deck again, the kit's
subcircuits included. The `.if` blocks of sg13_lv_nmos (odd or even ng), the model cards of
npn13G2 that scale with Nx, and the cmim and spiral values all follow the new values.
test_every_tunable_is_changed_by_alterparam runs each tunable on its own against fresh processes,
and every tunable passes, so no tunable needs a process of its own.

Candidates are still grouped by the text of each bench deck, so a value that is no parameter and
changes a bench's text gets a circuit of its own in the same process. On the LNA's benches (op,
sp, noise, supply, ripple, p1db) all candidates share one circuit. The bias and core benches
print design.ic_q1_ma, so there the candidates are grouped by Nx times MPO's fingers.

What ngspice 45 can't do is alterparam with several circuits loaded. With the op, sp and noise
circuits loaded by `source`, a reset of one re-loaded another, and a later alterparam answered
"No internal deck available" (multicircuit-probe). The process therefore holds one circuit at a
time, and the benches run one after another, each on every candidate.

### The deck of a point

Each worker writes one deck per point. It begins with the first bench's circuit (the corner's
.lib lines, .temp, .param vdd, the three cells and the parameters), and its control section runs
every candidate on that circuit. Then `remcirc` and `source` load the next bench's circuit, and so
on, so every bench's circuit loads once per point. For each candidate and bench the control
section holds:

1. an echo of the begin marker,
2. `destroy all`, and `unset` of every shell variable the bench's control lines set, so that a
   candidate never reads a value left by the one before,
3. `alterparam` of every parameter, and `reset`,
4. the bench's control lines, unchanged,
5. an echo of the end marker.

The deck ends with a done marker and `quit 0`. Without the `quit`, ngspice exits 1 when the last
analysis fails and prints an error after the last marker, where no candidate owns it.

ngspice writes its errors to stderr unbuffered and the echo lines to a block-buffered stdout. The
process runs under `stdbuf -oL -eL` with both streams on one pipe, so that every line lands
between the markers of the candidate that printed it.

### Reading the output

| found | result |
|---|---|
| an error line (haven_sizer.ngspice's patterns) in a candidate's segment | that candidate fails, with the first three lines |
| "Warning: singular matrix" followed only by gmin stepping's notes up to "stepping completed" | not an error: ngspice's continuation carried the Newton step through |
| a figure that is no finite number | that candidate fails |
| no figure for a name that an echo line of the bench gives | that candidate fails |
| no "Reset re-loads circuit" line naming the bench | that candidate fails, because its values were not applied |
| a non-zero exit, a time-out, no done marker, a missing segment, or an error line outside every segment | every candidate of the point fails, with the reason |

The singular-matrix warning comes and goes with the benches' first guess ("LNA spirals on the
geometric model", section "A warning of the ripple bench"). In the first designer runs (not kept)
most of the failed trials failed on it alone, with every figure printed. In singular-check, the sp bench at
fast_highr 85 C met the warning inside gmin stepping, and the same deck with its nodeset removed
met none and printed the same S21, S11, S12, S22, K and delta to every digit (8.33935 dB, -13.232
dB and so on). A stepping that fails prints its own line, which stays an error, and so does a
warning followed by anything else (tests/test_ngspice.py, tests/cases/runner/batch_singular.out).
The tank sweep of choose() (haven_sizer.sparams.run_sp) reads it the same way; the hand decks
(`make hand`) still take the warning as an error.

A candidate fails on the first bench and point that fail it, and the reason names them. The other
candidates keep their figures. A process is allowed 600 s for each bench circuit and 600 s for
each candidate and bench.

The sp and noise benches get no first guess of the operating point, unlike in the
operating-point study, because the runner must measure what signoff measures.

### Workers

With `jobs` above 1, point i goes to worker i mod jobs. Each worker is a thread that runs its
points' ngspice processes one after another in its own folder (run_root/workerN), with the kit's
.spiceinit and `set num_threads=1`, so at most `jobs` simulations run at once. Without run_root
the runner works in a temporary folder and deletes it.

### The reference

`evaluate_fresh` runs each candidate, point and bench as a deck of its own through
haven_sizer.ngspice.run_deck, as signoff runs a bench. Its deck is the batch's parameter deck with
the candidate's values in the `.param` lines. The plain netlists print each spiral's series R to
six digits, and the ripple bench reads S21's slopes from shell strings of six digits, so a change
of R in its sixth digit moves the ripple figures by up to 1e-5. The reference therefore runs the
same deck as the batch, and test_param_netlists_round_to_the_plain_netlists checks that every
number of the plain netlists is the parameter's value rounded as printed.

### Parasitic file (DR-16)

| section | name | element in the lna cell |
|---|---|---|
| node_c_ff | DRAIN, RFOUT, BASE, EMIT | CP_NET, the capacitance in fF from the net to VSS |
| lead_ph | LG, LS, LD | LP_NAME, the inductance in pH in series with the spiral, at BASE, VSS and DRAIN |

A missing name is 0, and an element of 0 is left out. An unknown section or name, a value that is
no number, or one below 0 fails the call, naming the file and key. lna_network.jinja places the
elements, so the ripple bench's replica carries them as well. Without a file the netlists are
unchanged.

### Throughput

`make bench-size` runs `python -m haven_sizer.runner bench`. It draws 20 candidates with seed 1
around the committed sizing (Lg, Ld and the capacitor sides within 20%, Nx within 1, MPO's fingers
within 25%) and runs them at typ, 27 C on the op, sp and noise benches, once with evaluate_fresh
and once with evaluate, on one worker each. It counts candidate evaluations per CPU-second of the
ngspice processes (getrusage of the children), writes build/bench_size/throughput.yaml, and fails
if a figure of the two runs differs by more than 1e-6 relative.

| run | one process per candidate | batch runner | ratio | largest difference |
|---|---|---|---|---|
| bench-size-1 | 1.04 per CPU-second (19.23 s) | 1.95 per CPU-second (10.27 s) | 1.87 | 0 |

The aim of 10 is not reached. Two earlier runs of the same command that day, with other
simulations on the machine, gave 2.26 and 2.61. The batch deck of bench-size-1, cut down three
ways (bench-size-split), shows what bounds it:

| part | ngspice CPU |
|---|---|
| loading the three bench circuits | 0.80 s |
| 60 times alterparam and reset | 4.07 s, 68 ms each |
| 60 bench control sections (the analyses) | 4.90 s, 82 ms each |
| one fresh process per candidate and bench (bench-size-1) | 320 ms each |

The analyses alone cost about a quarter of a fresh process, so even a free parameter change could
not reach more than about 3.4 on these benches. The reset costs as much as the analyses because it
expands every MOS instance again, and each sg13_lv_nmos and sg13_lv_pmos includes the kit's
parameter library inside its subcircuit. With the kit's four corner libraries loaded, a reset
took 2 ms with one resistor and 66 ms with 20 sg13_lv_nmos instances (reset-cost). The LNA holds
17 MOS.

In bench-size-2 the same command gave 1.62 evaluations per ngspice CPU-second for one process
per candidate and 3.69 for the batch runner (ratio 2.28, every figure equal).

### Alter without reset

A matching capacitor could be changed without `reset` by `alter` on its expanded instance, the
kit's cap_cmim C1 taking w and l in um (`alter c.xdut.xcex.c1 w = 8.84 l = 8.84`).
blocks/lna/studies/alter_passive.py (`make bench-size`) measures it on 20 candidates (seed 1) that
differ from the committed sizing in Cex, C2 and Cin only, at typ, 27 C on the op, sp and noise
benches. The first candidate of each circuit is applied with alterparam and reset, each later one
by alter alone. The figures are compared with one fresh process per candidate.

| run | fresh process | alterparam and reset | alter, no reset |
|---|---|---|---|
| alter-passive-1 | 2.01 per CPU-second (9.97 s) | 4.87 per CPU-second (4.11 s), equal to fresh | 6.29 per CPU-second (3.18 s), up to 47% off fresh |
| alter-passive-2 | 1.68 per CPU-second (11.91 s) | 3.48 per CPU-second (5.75 s), equal to fresh | 5.46 per CPU-second (3.66 s), up to 47% off fresh |

Alter without reset is about 1.3 to 1.6 times faster, but its figures are not a fresh process's,
so the runner keeps alterparam and reset. The op figures moved as well (Q1's VCE 0.493 against
0.439 V, IDD 2.063 against 2.045 mA for the same DC circuit), so the difference is not the
capacitors alone. Without reset the operating point starts from the state the last candidate's
analyses left and without the bench's nodeset. We did not pursue which state the op found there.

The p1db bench takes about 80 s per candidate and point, so tests/test_runner.py leaves it out.
In runner-p1db, two candidates at typ, 27 C gave the same 41 figures from evaluate and
evaluate_fresh, in 162 s and 161 s. Its transient outweighs a circuit load so far that reuse gains
nothing there.

### Tests

tests/test_runner.py compares the batch with fresh processes on every figure of op, sp, noise,
supply and ripple for two candidates, and on op and sp for each tunable alone. It runs a bench of
its own (tests/cases/runner/fragile.sp.j2) whose candidates can't converge, print garbage, print
an error line, leave a figure out or quit ngspice, next to candidates that pass. It also covers
garbled candidates and parasitic files, the parasitic elements in the netlist, jobs=2 against
jobs=1, the reading of crafted outputs (tests/cases/runner/batch_*.out), and that the planted
fault patches still apply to the templates. The file ran in 37 s (81 tests) in runner-tests.

### Runs of this section

| run | what it is |
|---|---|
| bench-size-1 | `make bench-size` on 2026-12-24 in the working tree, with other simulations sharing the two cores |
| bench-size-split | the batch deck of bench-size-1 in plain ngspice on 2026-12-24, three times: with only the circuit loads, with only the markers, alterparam and reset, and without alterparam and reset |
| reset-cost | scratch decks (not kept) on 2026-12-24: the kit's four corner libraries with one resistor, with 20 sg13_lv_nmos and with two npn13G2, each with 0 and with 40 times alterparam and reset |
| multicircuit-probe | a scratch deck (not kept) on 2026-12-24 that loads the op, sp and noise circuits with `source`, then selects each with setcirc and runs alterparam and reset |
| suffix-probe | scratch decks (not kept) on 2026-12-24 with `R1 a 0 {r}k`, and with an sg13_lv_nmos given `w={mw}u` against one given the width as a number |
| runner-p1db | a scratch script (not kept) on 2026-12-24 that runs evaluate and evaluate_fresh on two candidates at typ, 27 C on the p1db bench |
| runner-tests | `pytest tests/test_runner.py` on 2026-12-24, one worker, with other simulations on the machine |
| bench-size-2 | `python -m haven_sizer.runner bench --block lna --benches op,sp,noise` (the first step of `make bench-size`) on 2026-12-25, on one core shared with a search run |
| alter-passive-1 | `blocks/lna/studies/alter_passive.py` on 2026-12-24, on one core with other simulations on the machine |
| alter-passive-2 | the same on 2026-12-25 (the second step of `make bench-size`), on one core shared with a search run |
| singular-check | the sp bench of a designer's choice (Nx 6, 1.4 mA, Cin 15.55 um, C2 5.91 um) at fast_highr 85 C on 2026-12-25, as the runner wrote it and again with its nodeset removed |

## Objective

Every binding row of signoff/lna.limits.toml and every own binding row of signoff/lna.toml is a
binding row of the objective; s22_band, s12_band and ip1db are its stretch rows (search.yaml,
`stretch`). Mismatch rows (those with `samples`) are not measured by the search. Device voltages,
Q1's VCE, the ripple on the gain, k_wide, the loss-margin rows and the bias cell's rows are rows
like the others, not penalties. A row's figure is its `figure` (BENCH.NAME), read from the bench
that the row's cell names. The benches of every row of cell lna run with the block's parasitic
file, today the layout budget (blocks/lna/layout_budget.yaml), so k_wide and the margin rows are
in the objective with the budget in place. The core and bias benches (search.yaml,
`own_layout_benches`) run without it, as `make budget` does, because those cells are signed off on
their own extracted layouts.

The spirals' L is known only between two closed forms, the current sheet of the model and the
Greenhouse sum, 9 to 22 % apart (DR-29). The benches that carry the budget's own rows (kwide,
sp_margin, noise_margin; search.yaml, `both_l`) therefore run twice for every trial, the second
time with every spiral cell's inductor2 at the lscale of its Greenhouse sum for the trial's own
geometry (haven_sizer/spiral_scale.py), and each of their figures takes the worse of the two on
its row's side. A row bounded on both sides, or a figure that two rows read on opposite sides,
can't take one worse value and stops the search. tests/test_optimise.py holds the worse in both
orders and a figure missing at the sum, which leaves the row without a figure.

The margin of a row at a point is normalised by a scale:

| side | margin |
|---|---|
| min | (value - min) / scale |
| max | (max - value) / scale |

The scale is the size of the row's limit, so a margin of 0.1 is a tenth of the limit. Two rows
have a limit of 0 and a scale of their own (search.yaml, `scales`):

| row | limit | scale | reason |
|---|---|---|---|
| device_voltages | >= 0 mV | 100 mV | a tenth of a volt to the model card's limit counts as a whole margin |
| bias_saturation | >= 0 mV | 100 mV | a tenth of a volt of VDS - VDSsat counts as a whole margin |

A row with both limits takes the smaller of its two margins. The worst margin of a candidate is the
least over every row and every point (corner and temperature) the row names.

Trials rank in two tiers, and the report states the rule:

| trial | score |
|---|---|
| misses a binding row | worst binding margin + 0.01 x the least margin of any other binding row (that term held at most 0.5) |
| meets every binding row | 1 + the same figure over the stretch rows, held at -0.99 or above |
| its rules or simulations fail | -10, and it counts as failed |

A margin wider by more than 0.005 always ranks higher within a tier, and every trial that meets
every binding row ranks above every trial that misses one. A failed trial keeps its reason (user
attribute fail_reason) and is told to the sampler at -10 rather than as optuna's FAIL, because TPE
leaves FAIL trials out of its model and would draw the same region again. A row's figure that is
missing from a result the runner calls good, or is no finite number, stops the search with an
error naming the row, figure and point.

The p1db bench runs an 80 s transient at every point, so it is a late bench (search.yaml,
`late`): it runs only on a trial that meets every other binding row, at best 0 C and worst 27 C
(ip1db's and p1db_settle's worst points in "LNA compression point and RF settling"). A trial that
misses p1db_settle there falls back to the first tier.

## Search space

### The block's search file

blocks/lna/search.yaml, read by haven_sizer/block.py:

| key | what it holds |
|---|---|
| cells | the cells rendered from templates/CELL.spice.j2, in order: lna_core, lna_bias, lna |
| spiral_f0_row | the row whose frequency sets the spiral model's series R (s21_f0) |
| places, parasitics | the parasitic file's names and the default parasitic file |
| tunables | the raw tunables: low, high, step, whole, and the cells each reaches |
| follows | the sizing values that search.py's follow() sets from the tunables |
| designer | the designer's coordinates, with their ranges and grids |
| own_layout_benches, scales, screen, stretch, late | as described on this page |

A malformed file stops the command with the file and the dotted key named: an unknown key, a range
whose low end is above its high end, a grid step of 0 or below, a tunable that reaches no cell (an
empty list or a cell the block does not render), a follow that is also a tunable, a parasitic file
without its places file (tests/test_block.py). optimise.py and runner.py name no cell, tunable or
path of the LNA: tests/cases/rc_block/ is an RC low-pass with its own sizing, search file, cell
template and a bench that prints its corner frequency, and
test_a_small_block_is_sized_with_no_engine_edit in tests/test_optimise.py sizes it with
`python -m haven_sizer.cli rc size` (the `haven-sizer` command) in a copy of its folder and checks
that the result meets its row (fc from 85 to 115 MHz at typ and slow, 27 and 85 C).

### The designer's coordinates (DR-24)

| coordinate | range | grid | note |
|---|---|---|---|
| devices.q1.nx | 2 to 8 | 1 | Q1's emitters |
| design.ic_q1_ma | 0.8 to 3.0 mA | 0.05 mA | Q1's current; MPO's fingers are the nearest count that gives it |
| devices.cin.w_um | 10.0 to 18.2 um (150 to 500 fF) | 0.01 um | the input DC block |
| devices.c2.w_um | 3.6 to 7.5 um (20 to 85 fF) | 0.01 um | the output series C and DC block |

For each draw, choose() in blocks/lna/search.py completes the sizing:

1. MPO's fingers: the count nearest the current at the draw's Nx (Q1 carries Nx / QR's Nx times
   MPO's share of the reference), within MPO's range of 12 to 90.
2. Lg and Cex from the device's own AC run at that Nx and current (design.device_match, the
   hand step's run), with the parasitic file's input leads and node C in the device deck; Lg's
   d from its L at the sizing's w, s and turns.
3. Ld re-centred on the S21 peak with the parasitic file in place (below).

Ls stays as drawn since run ls-candidates, one turn of 4 um, 0.156 nH ("LNA spirals on the
geometric model", section "Ls on its merit"). A draw whose match or tank falls outside the raw
tunables' ranges is a failed trial with the reason. In the first designer runs (not kept), every
draw with C2 over 6.9 um failed because the tank needed Ld under its 0.5 nH, so the designer's C2
stops at 7.5 um; the raw tunable keeps its full range.

### The raw tunables

`--coordinates raw` searches these instead, for comparison:

| tunable | range | grid | note |
|---|---|---|---|
| inductors.lg.d_um | 14.83 to 80.51 um | 0.01 um | w 5, s 2, three turns: 0.3 to 1.5 nH |
| inductors.ld.d_um | 27.88 to 103.55 um | 0.01 um | w 5, s 2, three turns: 0.5 to 2.0 nH |
| devices.cex.w_um | 3.60 to 14.08 um (20 to 300 fF) | 0.01 um | square, l = w |
| devices.c2.w_um | 3.60 to 11.49 um (20 to 200 fF) | 0.01 um | square, l = w |
| devices.cin.w_um | 3.60 to 18.20 um (20 to 500 fF) | 0.01 um | square, l = w |
| devices.q1.nx | 1 to 10 | 1 | the kit's bound |
| devices.mpo.ng | 12 to 90 | 1 | 15 um fingers |

Each matching capacitor is at least 20 fF, four times the 5 fF of a TopMetal1 lead 50 um long and
2 um wide by the kit's Magic extraction rules (5.65 aF/um² of area and 37.4 aF/um of edge give
4.3 fF), so no wiring outweighs it (DR-16). Cin stays at most 0.5 pF because the base feed's
settling depends on it (DR-15, "LNA compression point and RF settling", section "DR-15: settling
with Cin and Lg in place").

## Search, screen, batches and storage

The first trial is the start: `--start sizing` (the committed sizing) or a file. The hand step's
file (build/hand/lna.yaml) gives Nx 4 and 1.5 mA in the designer's coordinates, with the committed
Cin and C2; in the raw tunables its Cex side and Lg on the committed sizing. TPE then draws the
rest (`--trials` is the study's total); its own model takes over after 5 random draws.

The screen: a trial first runs at the 3 points (search.yaml, `screen`) where the best trial so far
had its thinnest margins, thinnest first. It goes on to every point only if its score there is
within 0.05 of the best's score. A score over fewer points can only be higher, so a trial stopped
there could not have beaten the best by more than the reach. It is told to optuna as PRUNED with
its screened score, and the report and the terminal count it as stopped after the screen. The
rule is by count and by the best trial's stored points, so it is the same on every machine.

Batches and jobs: trials are asked 4 at a time (`--batch`), run on `--jobs N` threads, and told to
the study in their order. The screen of a batch uses the best trial as it stood when the batch was
asked. The bias and core benches read only Nx and MPO's fingers, so their figures are run once
for each pair and point and kept for the run; they are the same whichever trial ran them, so the
sharing changes the count of simulations, not a score. The trials, their states and their scores
are therefore the same whatever N is, for a fixed seed, count and batch:
test_two_jobs_give_the_trials_of_one runs a short study (on a stand-in evaluator) with N = 1 and
N = 2 and compares every trial's number, state, values and scores. Each candidate's runs go to a
run folder of its own, each ngspice run on one thread.

The study lives in an optuna RDB storage, by default build/size/lna.db (SQLite), and is written
as each batch is told, so a killed run loses only its running batch and the same command resumes
it. A study remembers its block, coordinates, points, benches, search space, parasitic file and
sizing, and a run with any of them changed is refused. Any optuna RDB URL can be given with
`--storage`, so several workers can share one study (README.md).

The polish runs Nelder-Mead on the continuous coordinates from the best search trial, with the
whole ones held, for at most `--polish` evaluations; each point is a trial of stage polish, and a
point the study already holds is read back rather than run. `--stop-when-met` ends the search at
the first trial that meets every binding row, and the report names that trial.

## The tank on the drawn circuit (DR-16)

choose() re-centres Ld for every designer draw with the parasitic file in place. S21 at typ, 27 C
is swept from 15 to 26 GHz on a 25 MHz grid, its peak is read by a parabola through the highest
point and its neighbours, and Ld is scaled by (f_peak / f0)² at its w, s and turns until the peak
lies within 0.2% of f0, in at most 6 passes. A peak on the sweep's edge takes that edge as f_peak,
which still tells the direction, and the next pass sweeps again. The S21 peak stands for the
tank's centre because the input match is far broader than the drain tank.

## Runs named on this page

| run | what it is |
|---|---|
| size-study | the search of haven_sizer/optimise.py on 2026-12-24, TPE seed 1, 16 search trials and a polish of 8 evaluations, from the committed sizing, at every locked corner at 0, 27 and 85 C, benches op, sp, noise, supply, ripple, core and bias, one ngspice process at a time. It was killed after 5 trials and resumed with a count of 16. It ran through a scratch driver that was not kept, which added the bench macro lna_nodeset to the sp and noise decks (as blocks/lna/studies/operating_point.py does) and did not take ngspice's "Warning: singular matrix" as an error (see below) |
| runner-1224 | a scratch script (not kept) on 2026-12-24 that calls haven_sizer.runner.evaluate on the committed sizing (spiral model) at the 15 corner points with the op, sp, noise, supply and ripple benches, jobs 2 |
| bench-search-1 | `make bench-search` on 2026-12-24 and 25, commit b50273a, each study on two cores of its own (taskset) with other studies on the others, into a storage of its own: the three designer-tpe studies and raw-tpe seeds 1 (none in 60) and 3 (met at trial 39). The machine restarted before the rest ended and the storages were lost; the designer rows above are from the table of `python -m haven_sizer.optimise table` on those storages before that |
| bench-search-2 | the raw-tpe and raw-random studies of `make bench-search` on 2026-12-25, commit b50273a, run again the same way: raw-tpe seed 1 met none in 60 and seed 3 met every row at trial 39, as in bench-search-1 |
| timing-2-cores, timing-4-cores | `haven-sizer lna size --trials 12 --stop-when-met --seed 2 --coordinates designer --sampler tpe --start build/hand/lna.yaml` on 2026-12-25, commit b50273a, with `--jobs 2` under taskset on two cores and with `--jobs 4` on four |
| bench-tpe, bench-random | the former search and driver, stopped at the first trial that meets every row at every point, at most 10 trials, seed 1. bench-tpe starts from tests/cases/optimise/hand_start.yaml, which holds the hand step's sizes at 1.5 mA and Nx 4 (Cex 100.2 fF, Lg 0.606 nH, op-study in "LNA operating point") on the committed Ld, C2 and Cin, the values that `make bench-search` takes from build/hand/lna.yaml. bench-random starts from nothing |
| optimise-tests | `python -m pytest -q tests/test_optimise.py` on 2026-12-24: 45 passed in 30 s, one worker, the runner as it stands (the tank test and the short study run on the kit's models, the rest on a fake evaluator) |
| p1db-winner | the runner's evaluate on the p1db bench at worst, 27 C (the worst point of p1db-corners in "LNA compression point and RF settling") for the committed sizing and trial 24 of size-study, on 2026-12-24 |

The search results below were made with the inductors as ideal L with an assumed Q, before the
spiral model of build step 4. The tunables named l_nh there are now each spiral's d (docs/lna_spirals.md).

## Results (size-study)

The study took 31 minutes of wall time. A search trial whose Nx and MPO fingers were new took
about 100 s, more than half of it in the bias bench, and a polish point with the bias and core
figures kept took about 30 s. The first trial, the committed sizing, met every row at every point
with a worst margin of +0.0158 (rollet_delta at worst, 0 C). None of the other 15 search trials
met every row, and one failed (its core bench found no operating point at typ, 0 C). The polish
from trial 1 ended at trial 24 with +0.0170.

| tunable | committed | trial 24 |
|---|---|---|
| Lg | 0.744 nH | 0.720 nH |
| Ld | 1.056 nH | 1.098 nH |
| Cex side | 6.58 um | 6.14 um |
| C2 side | 4.21 um | 4.43 um |
| Cin side | 12.85 um | 13.26 um |
| Nx, MPO fingers | 4, 45 | 4, 45 |

The least value of each row over the 15 points, with its margin:

| row | limit | committed (trial 1) | where | trial 24 | where |
|---|---|---|---|---|---|
| s21_f0 | >= 8 dB | 9.389 (+0.174) | fast_highr, 85 C | 9.292 (+0.162) | fast_highr, 85 C |
| s11_band | <= -10 dB | -11.75 (+0.175) | slow_lowr, 0 C | -10.50 (+0.050) | slow_lowr, 0 C |
| nf_f0 | <= 4.5 dB | 4.119 (+0.085) | worst, 85 C | 3.846 (+0.145) | worst, 85 C |
| idd | <= 10 mA | 2.537 (+0.746) | slow_lowr, 85 C | 2.537 (+0.746) | slow_lowr, 85 C |
| rollet_k | >= 1 | 9.195 (+8.195) | best, 0 C | 8.263 (+7.263) | best, 0 C |
| rollet_delta | <= 1 | 0.9842 (+0.016) | worst, 0 C | 0.9830 (+0.017) | worst, 0 C |
| supply_s21 | <= 0.5 dB | 0.261 (+0.478) | worst, 85 C | 0.276 (+0.448) | worst, 85 C |
| vce_q1 | >= 0.30 V | 0.367 (+0.222) | slow_lowr, 0 C | 0.367 (+0.222) | slow_lowr, 0 C |
| ripple | <= 0.5 dB | 0.245 (+0.509) | worst, 85 C | 0.253 (+0.494) | worst, 85 C |
| device_voltages | >= 0 mV | 247.1 (+2.471) | best, 85 C | 247.1 (+2.471) | best, 85 C |
| core_ft | >= 57 GHz | 83.47 (+0.464) | worst, 85 C | 83.47 (+0.464) | worst, 85 C |
| bias_saturation | >= 0 mV | 6.31 (+0.063) | worst, 0 C | 6.31 (+0.063) | worst, 0 C |
| bias_startup | <= 10 us | 1.435 (+0.857) | worst, 85 C | 1.435 (+0.857) | worst, 85 C |
| bias_settle | <= 5 ns | 4.259 (+0.148) | worst, 85 C | 4.259 (+0.148) | worst, 85 C |
| bias_idd | <= 1.5 mA | 0.846 (+0.436) | slow_lowr, 85 C | 0.846 (+0.436) | slow_lowr, 85 C |
| bias_ripple | <= 0.5 dB | 0.406 (+0.188) | worst, 0 C | 0.406 (+0.188) | worst, 0 C |

- rollet_delta is the row nearest its limit in every trial that met the rest. At the committed
  point its greatest |S11 S22 - S12 S21| lies at 1 GHz, where both ports reflect behind their DC
  blocks ("LNA operating point"). Over the 22 trials measured it stayed between 0.980 and 0.995,
  with Cin sides from 5.65 to 16.67 um. The polish gained 0.0012 there with a larger Cin and C2.
- The same polish traded S11 over the band (margin 0.175 to 0.050) for noise (0.085 to 0.145). By
  the objective's rule trial 24 ranks first, because a worst margin wider by more than the
  tie-break's reach always wins, but its second-worst row is thinner than the committed point's.
- p1db_settle was not in the search. In p1db-winner, at worst, 27 C only, the committed sizing
  settled in 1.52 ns and trial 24 in 1.82 ns, against 5 ns.
- bias_saturation (MN2 at worst, 0 C) reads 6.3 mV in every trial with Nx 4 and 45 fingers. No
  tunable but those two reaches the reference, so the search can't widen it.
- The search trials away from the committed point missed NF at worst, 85 C, S21 at worst and
  fast_highr, 85 C, or S11 over the band. Sixteen trials over the whole space found no second
  point that meets every row, so the polish, not TPE, moved the design here.

## Runner and benches as they stand

With the batch runner as it stood during size-study, the committed sizing failed: ngspice
printed "Warning: singular matrix" in the first operating point of the sp and noise benches at
several points and in the ripple bench at typ, 85 C, and the runner takes that line as an error.
The sp and noise benches then carried no first guess, so the scratch driver of size-study added
lna_nodeset to them.

Since then the sp and noise benches carry lna_nodeset, and neither lna_nodeset nor the ripple
bench's replica guesses Q1's collector (with such a guess the ripple bench at typ, 85 C still met
the warning). Run runner-1224: `haven_sizer.runner.evaluate` on the committed sizing with the
spiral model (docs/lna_spirals.md) at all five corners at 0, 27 and 85 C with the op, sp, noise,
supply and ripple benches, jobs 2, on 2026-12-24, finished every point without the warning in
23 s, with S21 at least 12.05 dB, NF at most 3.78 dB and the ripple figure at most 0.258 dB. The
sampled candidates of the runner's set were not run again after the fix.

## The design point kept

The committed sizing stays: trial 24 was not promoted. Its worst margin is wider by 0.0012, all
of it on rollet_delta at 1 GHz, where the two DC blocks set |S11 S22 - S12 S21| and which a layout
will move by more than that. For it trial 24 gives up most of S11's margin over the band (0.175
to 0.050 at slow_lowr, 0 C), the row most exposed to the wiring inductance of the second review's
case 3 ("Design review: cases that held"). The choice goes against the objective's own ranking
and is written here for that reason. The sizing's chosen_by names size-study, in which the
committed sizing is trial 1.

## Trials to the first design that meets every row

`make bench-search` (which `make bench-size` runs after the runner's throughput) runs nine
studies of 60 trials from the hand step's sizes (build/hand/lna.yaml): TPE in the designer's
coordinates, TPE on the raw tunables and optuna's random sampler on the raw tunables, seeds 1, 2
and 3 each, `--jobs 2`, each stopped at the first trial that meets every binding row and own
binding row at every locked corner and 0, 27 and 85 C, with the layout budget of commit b50273a
(LS 30 pH, no ground lead, no coupling) and the loss-margin rows. No study polishes.

| study | first trial to meet every row | best worst margin | trials run | stopped after the screen | failed | simulations per trial | wall time per trial | run |
|---|---|---|---|---|---|---|---|---|
| designer-tpe-seed1 | 23 | +0.015 (rollet_delta at worst 0 C) | 24 | 7 | 9 | 27.6 | 24.3 s | bench-search-1 |
| designer-tpe-seed2 | 12 | +0.019 (rollet_delta at worst 0 C, trial 12) | 12 | 5 | 1 | 36.3 | 42.5 s | bench-search-1 |
| designer-tpe-seed3 | 10 | +0.018 | 12 | 3 | 3 | 38.5 | 35.1 s | bench-search-1 |
| raw-tpe-seed1 | none in 60 | -0.172 (s21_rmargin at fast_highr 85 C, trial 1) | 60 | 55 | 1 | 10.6 | 11.0 s | bench-search-2 |
| raw-tpe-seed2 | none in 60 | -0.148 (s11_rmargin at best 0 C, trial 42) | 60 | 38 | 3 | 19.6 | 25.8 s | bench-search-2 |
| raw-tpe-seed3 | 39 | +0.017 (rollet_delta at worst 0 C, trial 39) | 40 | 28 | 4 | 14.5 | 18.4 s | bench-search-2 |
| raw-random-seed1 | none in 60 | -0.172 (s21_rmargin at fast_highr 85 C, trial 1) | 60 | 51 | 5 | 10.8 | 12.6 s | bench-search-2 |
| raw-random-seed2 | none in 60 | -0.172 (s21_rmargin at fast_highr 85 C, trial 1) | 60 | 50 | 5 | 11.5 | 13.3 s | bench-search-2 |
| raw-random-seed3 | none in 60 | -0.172 (s21_rmargin at fast_highr 85 C, trial 1) | 60 | 51 | 4 | 11.7 | 13.0 s | bench-search-2 |

Trials are asked 4 at a time, so a study that meets every row at trial 23 has run 24. A
simulation is one bench at one point; the screen and the shared bias and core runs are why a
raw trial runs fewer than a designer's, which also runs the device deck and the S21 sweeps that
place Lg, Cex and Ld. "Failed" counts trials whose rules or simulations failed (scored -10).

- Every seed of TPE in the designer's coordinates reached a design within 60 trials: at 23, 12
  and 10. The aim of the issue is met for all three.
- TPE on the raw tunables reached one at trial 39 with seed 3, and none in 60 with seeds 1 and 2.
  optuna's random sampler reached none with any seed, and none of its trials beat the start.
- The start is the same sizing in both spaces but is not the same design: in the designer's
  coordinates Ld is re-centred and Lg and Cex come from the device's AC run with the budget, so
  the first trial misses by -0.080 (nf_rmargin at worst 85 C); in the raw tunables it keeps the
  hand step's Lg, Cex and the committed Ld, and misses by -0.172 (s21_rmargin at fast_highr 85 C).
- A search that places Ld, Lg and Cex by rule searches five coordinates where the raw one
  searches seven, and every one of its draws lies on the tank and match that a designer would
  draw. The raw searches spend most trials on points that the screen stops (38 to 55 of 60).

### Wall time on 2 and 4 cores

The same study, designer-tpe-seed2 with `--trials 12 --stop-when-met`, run twice on this
machine with other studies on the other cores:

| run | cores (taskset) | --jobs | trials | first to meet every row | simulations per trial | wall time | per trial |
|---|---|---|---|---|---|---|---|
| timing-2-cores | 2 | 2 | 12 | 12 | 36.3 | 575 s | 47.7 s |
| timing-4-cores | 4 | 4 | 12 | 12 | 36.3 | 387 s | 32.1 s |

The two runs hold the same trials, states and scores (trial 12 meets every row at +0.019 in
both, 5 stopped after the screen, 1 failed), and both equal designer-tpe-seed2 of bench-search-1,
which ran on another day. Four cores take 0.67 times the wall time of two: a batch of 4 trials
runs at once, but the trials of a batch differ in length (a screened trial stops early) and the
rules of a designer's draw run its S21 sweeps one after another. The wall time of
designer-tpe-seed2 in bench-search-1 (42.5 s per trial) was measured with other studies on the
machine too; wall times on this page are not comparable to better than about 15 %.

### Former results (bench-tpe, bench-random)

Before the designer's coordinates and the screen, TPE from the hand step's sizes met every row in
none of 10 trials (best -0.168, nf_f0 at worst 85 C; 1071 s) and the random sampler from nothing
in none of 10 (best -0.359; 967 s). Those runs used a scratch driver and ideal inductors.

## DR-16 check (optimise-tests)

test_recentred_tank_returns_to_f0 runs the committed sizing with the stand-in parasitic file
tests/cases/optimise/drain_10ff.yaml (10 fF from DRAIN to VSS). The figures below are from a run of
the same calls on 2026-12-24.

| case | S21 peak at typ, 27 C | Ld |
|---|---|---|
| committed sizing, no parasitic file | 20.686 GHz (+0.42%) | 1.056 nH |
| 10 fF more on the drain | 19.183 GHz (-6.9%) | 1.056 nH |
| re-centred in two passes | 20.577 GHz (-0.11%) | 0.916 nH |

The test holds the re-centred peak within 1% of f0 and reads it again in a fresh run.
