PYTHON ?= python3
VENV := .venv
ALOPS := PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m alops
EXAMPLES := design/prim/examples.toml
PRIMS ?= build/prim
KITLVS_JOBS ?= 2
GMID ?= build/gmid

.PHONY: area bench-size build chain check-prims gmid kitlvs optimise rxchain signoff sizes stages test venv

venv: $(VENV)/.done

# the venv holds the dependencies only; alops itself always runs from src/
$(VENV)/.done: pyproject.toml
	@$(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/pip install --quiet --disable-pip-version-check click klayout matplotlib numpy optuna pytest spicelib tqdm
	@touch $@

# every primitive example and the rxchain netlists, from src and the topology files
build: venv
	@$(ALOPS) build prims --examples $(EXAMPLES) --out $(PRIMS) > /dev/null
	@$(ALOPS) build rxchain > /dev/null

# redraws every example from src before judging it, so that a patched generator is what
# gets checked, never a GDS left from an earlier build
check-prims: venv
	@$(ALOPS) build prims --examples $(EXAMPLES) --out $(PRIMS) --check

kitlvs: build
	@$(ALOPS) kitlvs --examples $(EXAMPLES) --out $(PRIMS) --runs build/kitlvs --jobs $(KITLVS_JOBS) --pending signoff/pending

gmid: venv
	@$(ALOPS) size gmid --out $(GMID) --plot > /dev/null

# the subcircuits of rxchain from their topology files and the sizes, and the drawn stages
rxchain: venv
	@$(ALOPS) build rxchain > /dev/null

# every stage and bias bench at the three corners on the schematic, then the stage and loop
# benches on the extracted stages beside them
stages: rxchain
	@$(ALOPS) stages
	@$(ALOPS) stages --extracted

# the whole chain at tt against its stages (run make stages first) and a Pelgrom estimate
chain: rxchain
	@$(ALOPS) chain

# the area of each primitive fitted from cells drawn in build/area, the drawn stages and their
# parts, and the gain lost to extraction (run make stages first), into design/rxchain/area.toml
area: build
	@$(ALOPS) area-fit

# the hand table, and design/rxchain/sizes_hand.toml from it
sizes: gmid
	@$(ALOPS) size rxchain --spec spec/rx.toml --hand --tables $(GMID)

# the Optuna study after the hand step, and design/rxchain/sizes.toml from its best trial
# (not run by CI)
optimise: gmid
	@$(ALOPS) size rxchain --spec spec/rx.toml --trials 150 --seed 3 --tables $(GMID)

# 24 trials through one batched ngspice a corner against a fresh ngspice a trial, timed (not in
# CI); it reads the gm/ID tables of make gmid
bench-size: venv
	@$(ALOPS) size bench

signoff: build
	signoff run signoff/rxchain.toml

test: venv
	PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m pytest -q tests
