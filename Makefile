# Bukaro make targets
PYTHON_VENV := .venv
PYTHON := $(PYTHON_VENV)/bin/python
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

.PHONY: setup sim test signoff

setup: $(PYTHON_VENV)/.done

$(PYTHON_VENV)/.done:
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install -q numpy scipy scikit-rf matplotlib pytest
	touch $@

# The rf bench and the front end are not built yet, so this target fails instead of printing figures.
sim: setup
	@test -f benches/rf.sp || { echo "make sim: benches/rf.sp is not built yet (see signoff/pending)" >&2; exit 1; }

test: setup
	$(PYTHON) -m pytest -q
	signoff run signoff/bukaro.toml
	@echo "signoff/pending:"
	@cat signoff/pending
