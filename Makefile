PYTHON ?= python3
VENV := .venv
ALOPS := PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m alops

.PHONY: build signoff test venv

venv: $(VENV)/.done

# the venv holds the dependencies only; alops itself always runs from src/
$(VENV)/.done: pyproject.toml
	@$(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/pip install --quiet --disable-pip-version-check click klayout pytest
	@touch $@

build: venv
	@$(ALOPS) build prims > /dev/null

signoff: build
	signoff run signoff/rxchain.toml

test: venv
	PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m pytest -q tests
