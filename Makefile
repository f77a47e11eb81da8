# Bukaro make targets
PYTHON_VENV := .venv
PYTHON := $(PYTHON_VENV)/bin/python
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

# configuration corner that carries each process of the targets
corner_name = $(or $(filter-out tt ss ff,$(CORNER)),$(if $(filter ss,$(CORNER)),ss_hot,$(if $(filter ff,$(CORNER)),ff_cold,tt)))

.PHONY: setup sim noise crossings trim trim-table detector-cal testmode slope test

setup: $(PYTHON_VENV)/.done

$(PYTHON_VENV)/.done:
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install -q numpy scipy scikit-rf matplotlib pytest
	touch $@

sim: setup
	$(PYTHON) benches/sim_summary.py $(CORNER) $(VDD) $(TEMP)

noise: setup
	signoff sim signoff/bukaro.toml noise --corner $(corner_name) --at vdd=$(VDD) --at temp=$(TEMP)

trim: setup
	signoff sim signoff/bukaro.toml trim --corner $(corner_name)

testmode: setup
	signoff sim signoff/bukaro.toml testmode --corner $(corner_name) --at vdd=$(VDD) --at temp=$(TEMP)

trim-table: setup
	$(PYTHON) benches/trim_table.py

detector-cal: setup
	$(PYTHON) benches/detector/calibrate.py

crossings: setup
	$(PYTHON) benches/crossings.py

slope:
	python3 benches/ptat/slope.py

test: setup
	$(PYTHON) -m pytest -q
	signoff run signoff/bukaro.toml
	@echo "signoff/pending:"
	@cat signoff/pending
