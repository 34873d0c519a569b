# haven-sizer: make (the main job) and make test. Everything built goes under build/.
PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
SIGNOFF_JOBS ?= 2
# One deck, one run folder, one thread, the kit's .spiceinit beside it (haven_sizer.ngspice).
RUN_DECK := $(BIN)/python -m haven_sizer.ngspice

.PHONY: all venv netlists gds extracted rules signoff test test-equations hand hand-core studies rgm-resistance spiral-probe operating-point touchstone size bench-search bench-size budget ground-lead mim-currents mim-models ls-candidates clean

# the spiral rule runs on the built layouts before signoff
all: touchstone gds
	$(MAKE) rules
	$(MAKE) signoff

$(BIN)/haven-sizer: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

venv: $(BIN)/haven-sizer

netlists: venv
	$(BIN)/haven-sizer lna netlist

gds: netlists
	$(BIN)/haven-sizer lna layout

# Own extracted netlists of the spiral cells for signoff's pex: the inductor2 instance as the
# kit's LVS deck reads it off the layout, its oxide C as capacitors (build/extracted/).
extracted: gds
	$(BIN)/python -m haven_sizer.layout.spiral_extract --out build/extracted build/gds/*.gds

# The spiral rule on every built layout: each spiral has its slotted shield and its ptap ring,
# and no closed conducting loop runs round it (docs/lna_spiral_layout.md). It builds nothing,
# so the planted fault spiral_shield_dropped runs it on the layouts of its own build.
rules: venv
	$(BIN)/python -m haven_sizer.layout.spiral_rule build/gds/*.gds

signoff: netlists gds extracted
	signoff run signoff/lna.toml -j $(SIGNOFF_JOBS)

test: venv
	$(BIN)/python -m pytest -q

# The hand equations' tests alone; the command of the planted fault f_not_omega.
# python -m puts the working folder first on the path, so a patched copy tests its own code.
test-equations: venv
	$(BIN)/python -m pytest -q tests/test_equations.py tests/test_second_sim.py

# First hand sizes of the LNA into build/hand/lna.yaml (blocks/lna/design.py).
hand: venv
	$(BIN)/haven-sizer lna hand

# Hand figures of the active core (docs/lna_core_hand.md): plain ngspice on the kit's models.
hand-core: netlists
	$(RUN_DECK) build/hand/q1_op.sp build/hand/q1_op
	$(RUN_DECK) build/hand/m2_width.sp build/hand/m2_width
	$(RUN_DECK) build/hand/q1_gm.sp build/hand/q1_gm

# The second review's cases, run as small ideal-element decks (docs/design_review.md).
studies: venv
	for deck in blocks/lna/studies/*.sp; do \
	  echo "== $$deck"; $(RUN_DECK) $$deck build/studies/$$(basename $$deck .sp) || exit 1; \
	done

# DR-19: XRGM's resistance from the kit's rppd model at each resistor section and at 0, 27 and
# 85 C, with the other shapes near its value (docs/lna_core_hand.md).
rgm-resistance: venv
	$(BIN)/python blocks/lna/studies/rgm_resistance.py --out build/rgm_resistance

# DR-13: three-turn Ls spirals through the kit's DRC and LVS (docs/lna_spiral_probe.md).
spiral-probe: venv
	$(BIN)/python blocks/lna/studies/spiral_probe.py --out build/spiral_probe --density

# Operating points of the LNA at typ and worst, 0 and 85 C (docs/lna_operating_point.md).
operating-point: netlists
	$(BIN)/python blocks/lna/studies/operating_point.py build/operating_point

# S-parameters of the LNA's schematic at every locked corner, at its own temperature and rail,
# one run folder each, into build/touchstone/lna_CORNER.s2p (haven_sizer.sparams).
touchstone: netlists
	$(BIN)/python -m haven_sizer.sparams signoff/lna.limits.toml build/touchstone build/netlists/*.spice

# The LNA's sizing search from the committed sizing: TPE in the designer's coordinates of
# blocks/lna/search.yaml with the layout budget, then a Nelder-Mead polish, on the schematic at
# every locked corner and temperature, into build/size/lna.yaml and report.md. A killed run
# resumes from build/size/lna.db with the same command (docs/lna_sizing.md).
SIZE_TRIALS ?= 40
SIZE_SEED ?= 1
SIZE_POLISH ?= 20
SIZE_JOBS ?= 2
size: venv
	$(BIN)/haven-sizer lna size --trials $(SIZE_TRIALS) --seed $(SIZE_SEED) --polish $(SIZE_POLISH) \
	  --jobs $(SIZE_JOBS)

# Trials to the first design that meets every binding row at every point, from the hand step's
# sizes, with the layout budget: TPE in the designer's coordinates, TPE on the raw tunables and
# optuna's random sampler on the raw tunables, each with three seeds and the same trial count,
# into build/bench_search/ and its table.md (docs/lna_sizing.md, "Trials to the first design").
BENCH_TRIALS ?= 60
BENCH_SEEDS ?= 1 2 3
BENCH_JOBS ?= 2
BENCH_STORAGE := sqlite:///build/bench_search/bench.db
BENCH_SEARCH := $(BIN)/haven-sizer lna size --trials $(BENCH_TRIALS) --stop-when-met \
	--jobs $(BENCH_JOBS) --start build/hand/lna.yaml --storage $(BENCH_STORAGE)
BENCH_STUDIES := $(foreach seed,$(BENCH_SEEDS),designer-tpe-seed$(seed) raw-tpe-seed$(seed) \
	raw-random-seed$(seed))
bench-search: hand
	rm -rf build/bench_search
	for seed in $(BENCH_SEEDS); do \
	  $(BENCH_SEARCH) --seed $$seed --coordinates designer --sampler tpe \
	    --study designer-tpe-seed$$seed --out build/bench_search/designer-tpe-seed$$seed && \
	  $(BENCH_SEARCH) --seed $$seed --coordinates raw --sampler tpe \
	    --study raw-tpe-seed$$seed --out build/bench_search/raw-tpe-seed$$seed && \
	  $(BENCH_SEARCH) --seed $$seed --coordinates raw --sampler random \
	    --study raw-random-seed$$seed --out build/bench_search/raw-random-seed$$seed || exit 1; \
	done
	$(BIN)/python -m haven_sizer.optimise table --storage $(BENCH_STORAGE) \
	  --out build/bench_search/table.md $(BENCH_STUDIES)

# Candidate evaluations per CPU-second of the batch runner against one ngspice process per
# candidate, on the same 20 candidates at typ, 27 C; then the matching capacitors applied by
# alter on the expanded instances without reset, against both (docs/lna_sizing.md, "Batch
# runner"); then the search half (bench-search).
bench-size: venv
	$(BIN)/python -m haven_sizer.runner bench --block lna --benches op,sp,noise \
	  --out build/bench_size
	$(BIN)/python blocks/lna/studies/alter_passive.py --out build/alter_passive
	$(MAKE) bench-search

# Every binding row with the layout budget (DR-22) at every corner and temperature, through the
# batch runner, then again with each spiral at its partial-inductance sum (DR-23); first the
# budget's figures against the wiring they stand for (docs/lna_budget.md).
BUDGET_FILE ?= blocks/lna/layout_budget.yaml
BUDGET_JOBS ?= 2
budget: venv
	$(BIN)/python blocks/lna/layout_budget.py --budget $(BUDGET_FILE)
	$(BIN)/haven-sizer lna budget --parasitics $(BUDGET_FILE) --jobs $(BUDGET_JOBS)
	$(BIN)/haven-sizer lna budget --parasitics $(BUDGET_FILE) --jobs $(BUDGET_JOBS) --spiral-l sum

# k_wide, S11 and S21 with the common ground lead at 0, 10 and 20 pH and at its budget, the rest
# of the budget in place, into build/ground_lead/ground_lead.md (docs/lna_budget.md).
ground-lead: venv
	$(BIN)/python blocks/lna/studies/ground_lead.py --out build/ground_lead --jobs $(BUDGET_JOBS)

# Every MIM's RF current at f0 against Ld's and S21 with each under the other model (cap_cmim or
# cap_rfcmim), the layout budget in place, into build/mim_currents/mim_currents.md
# (docs/lna_rf_capacitors.md).
mim-currents: venv
	$(BIN)/python blocks/lna/studies/mim_currents.py --out build/mim_currents

# S21, S11, NF and k_wide with the layout budget at every corner and temperature, XCDL and CG each
# as cap_cmim and as cap_rfcmim, each pairing in a copy of the tree, into
# build/mim_models/mim_models.md (docs/lna_rf_capacitors.md).
mim-models: venv
	$(BIN)/python blocks/lna/studies/mim_models.py --out build/mim_models --jobs $(BUDGET_JOBS)

# Ls candidates at one current-sheet L, each in a copy of the tree, with the layout budget, the
# sp, noise and loss-margin benches at every corner and temperature, the spirals at their sheet
# and at their summed L, into build/ls_candidates/candidates.md (docs/lna_spirals.md).
ls-candidates: venv
	$(BIN)/python blocks/lna/studies/ls_candidates.py --out build/ls_candidates

clean:
	rm -rf build
