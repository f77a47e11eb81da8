# Bukaro make targets
PYTHON_VENV := .venv
PYTHON := $(PYTHON_VENV)/bin/python
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

# configuration corner that carries each process of the targets
corner_name = $(or $(filter-out tt ss ff,$(CORNER)),$(if $(filter ss,$(CORNER)),ss_hot,$(if $(filter ff,$(CORNER)),ff_cold,tt)))

.PHONY: setup sim noise trim trim-table detector-cal testmode slope layout extract test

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

slope:
	python3 benches/ptat/slope.py

# drawn blocks: each Magic script writes build/layout/BLOCK.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := bukaro_buf

layout: $(DRAWN:%=build/layout/%.gds)

# Magic exits 0 when a script fails, so the old GDS goes first and an empty result stops make.
build/layout/%.gds: layout/%.tcl layout/lib/draw.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1
	test -s $@

extract: layout
	signoff extract signoff/bukaro_core.toml

test: setup layout
	$(PYTHON) -m pytest -q
	signoff run signoff/bukaro.toml
	@echo "signoff/pending:"
	@cat signoff/pending
