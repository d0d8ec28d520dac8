PYTHON ?= python3
VENV := .venv
ALOPS := PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m alops
EXAMPLES := design/prim/examples.toml
PRIMS ?= build/prim
KITLVS_JOBS ?= 2
GMID ?= build/gmid

.PHONY: area bench-size build chain check-prims gmid help kitlvs optimise rxchain signoff sizes stages test venv

help: ## every target with a line each
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z-]+):.*## /\1\t/' | expand -t 14

venv: $(VENV)/.done ## the Python venv in .venv with the dependencies

# the venv holds the dependencies only; alops itself always runs from src/
$(VENV)/.done: pyproject.toml
	@$(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/pip install --quiet --disable-pip-version-check click klayout matplotlib numpy optuna pytest spicelib tqdm
	@touch $@

# every primitive example and the rxchain netlists, from src and the topology files; a cell is
# drawn again only where its generator's code, its parameters or the cells it reads differ from
# those recorded in the CELL.gds.key beside its GDS
build: venv ## every primitive example and the rxchain netlists and stages, from source
	@$(ALOPS) build prims --examples $(EXAMPLES) --out $(PRIMS) > /dev/null
	@$(ALOPS) build rxchain > /dev/null

# draws every example from src as make build does before judging it, so that a patched
# generator is what gets checked, never a GDS left from other code
check-prims: venv ## draw and self-check every primitive example, one line a cell
	@$(ALOPS) build prims --examples $(EXAMPLES) --out $(PRIMS) --check

kitlvs: build ## the kit's LVS deck on every primitive example
	@$(ALOPS) kitlvs --examples $(EXAMPLES) --out $(PRIMS) --runs build/kitlvs --jobs $(KITLVS_JOBS) --pending signoff/pending

gmid: venv ## the gm/ID tables of the HV devices at tt, ss and ff
	@$(ALOPS) size gmid --out $(GMID) --plot > /dev/null

# the subcircuits of rxchain from their topology files and the sizes, and the drawn stages
rxchain: venv ## the rxchain netlists from their topology files and the drawn stages
	@$(ALOPS) build rxchain > /dev/null

# every stage and bias bench at the three corners on the schematic, then the stage and loop
# benches on the extracted stages beside them, into the committed tables of doc/stages (not run
# by CI)
stages: rxchain ## stage, loop and bias benches at three corners into doc/stages
	@$(ALOPS) stages
	@$(ALOPS) stages --extracted

# the whole chain at tt against the stage table and a Pelgrom estimate, into doc/stages/chain.md
# (not run by CI)
chain: rxchain ## the chain at tt against its stages, into doc/stages/chain.md
	@$(ALOPS) chain

# the area of each primitive fitted from cells drawn in build/area, the drawn stages and their
# parts, and the gain lost to extraction of doc/stages/compare.md, into design/rxchain/area.toml;
# the input is checked before the redraw
COMPARE ?= doc/stages/compare.md
area: venv ## area fits of the primitives and the drawn stages, into design/rxchain/area.toml
	@test -f $(COMPARE) || { echo "make area: $(COMPARE) is missing; run make stages first" >&2; exit 2; }
	@$(MAKE) --no-print-directory build
	@$(ALOPS) area-fit --compare $(COMPARE)

# the hand table, and design/rxchain/sizes_hand.toml from it
sizes: gmid ## the hand table and design/rxchain/sizes_hand.toml
	@$(ALOPS) size rxchain --spec spec/rx.toml --hand --tables $(GMID)

# the Optuna study after the hand step, and design/rxchain/sizes.toml from its best trial
# (not run by CI)
optimise: gmid ## the Optuna study and design/rxchain/sizes.toml (not run by CI)
	@$(ALOPS) size rxchain --spec spec/rx.toml --trials 600 --seed 3 --tables $(GMID) --plot doc/sizing_pareto.png

# 24 trials through one batched ngspice a corner against a fresh ngspice a trial, timed (not in
# CI); it reads the gm/ID tables of make gmid
bench-size: venv ## batched against fresh ngspice trials, timed (not run by CI)
	@$(ALOPS) size bench

signoff: build ## every cell from source, then signoff run signoff/rxchain.toml
	signoff run signoff/rxchain.toml

test: venv ## the tests
	PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m pytest -q tests
