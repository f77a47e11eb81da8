# Bukaro make targets
PYTHON_VENV := .venv
PYTHON := $(PYTHON_VENV)/bin/python
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

# configuration corner that carries each process of the targets
corner_name = $(or $(filter-out tt ss ff,$(CORNER)),$(if $(filter ss,$(CORNER)),ss_hot,$(if $(filter ff,$(CORNER)),ff_cold,tt)))

.PHONY: setup sim noise crossings trim trim-table detector-cal testmode slope layout macro-layout gate-estimate ptat-merged pad-rs clamp-merged macro-netlist lef extract model test sweeps sparams datasheet signoff-run

# The model is compiled before any sign-off run, since signoff/bukaro.toml loads it into every simulation.
MODEL_OSDI := build/bukaro.osdi

# Every layout/*.tcl but the top draws one leaf in batch Magic and writes build/layout/BLOCK.gds;
# layout/bukaro.tcl then places the leaves and pad cells into the top.
LEAF_SCRIPTS := $(filter-out layout/bukaro.tcl,$(wildcard layout/*.tcl))
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

setup: $(PYTHON_VENV)/.done

$(PYTHON_VENV)/.done:
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install -q numpy scipy scikit-rf matplotlib pillow pytest
	touch $@

# Every target that simulates the front end needs the drawn leaves' extraction and the compiled
# model, which signoff/bukaro.toml loads into every simulation.
FRONT_END := setup gate-estimate ptat-merged pad-rs clamp-merged $(MODEL_OSDI)

sim: $(FRONT_END)
	$(PYTHON) benches/sim_summary.py $(CORNER) $(VDD) $(TEMP)

noise: $(FRONT_END)
	signoff sim signoff/bukaro.toml noise --corner $(corner_name) --samples 0 --at vdd=$(VDD) --at temp=$(TEMP)

trim: $(FRONT_END)
	signoff sim signoff/bukaro.toml trim --corner $(corner_name) --samples 0

testmode: $(FRONT_END)
	signoff sim signoff/bukaro.toml testmode --corner $(corner_name) --samples 0 --at vdd=$(VDD) --at temp=$(TEMP)

trim-table: $(FRONT_END)
	$(PYTHON) tools/trim_table.py

detector-cal: setup layout
	$(PYTHON) tools/detector_cal.py

crossings: $(FRONT_END)
	$(PYTHON) tools/crossings.py

# long runs, not in CI
sweeps: $(FRONT_END)
	$(PYTHON) tools/sweeps.py

sparams: $(FRONT_END)
	$(PYTHON) tools/sparams.py

slope: $(FRONT_END)
	python3 benches/ptat/slope.py

# Magic carries on after a Tcl error, so a block counts as drawn only when its GDS is written anew.
define draw
rm -f build/layout/$(1).gds; \
$(MAGIC) layout/$(1).tcl < /dev/null > build/layout/$(1).log 2>&1; \
test -s build/layout/$(1).gds || { echo "layout: $(1) failed, see build/layout/$(1).log" >&2; exit 1; }; \
echo "layout: build/layout/$(1).gds"
endef

layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/layout
	@for script in $(LEAF_SCRIPTS); do \
	  block=$$(basename $$script .tcl); \
	  $(call draw,$$block); \
	done
	@$(call draw,bukaro)

# the top alone, from the leaves already drawn
macro-layout:
	@$(call draw,bukaro)

# The LNA is simulated from its extraction plus an estimate of M1's gate resistance, with its parallel
# fingers and MIM units merged.
gate-estimate: layout
	signoff extract signoff/bukaro_core.toml bukaro_lna
	python3 layout/gate_estimate.py
	python3 layout/merge_fingers.py bukaro_lna_gate

MODEL_CORNERS := $(shell python3 -c "import tomllib; print(' '.join(corner['name'] for corner in tomllib.load(open('signoff/bukaro.limits.toml', 'rb'))['corner']))")

$(MODEL_OSDI): model/bukaro.va
	@mkdir -p build
	openvaf model/bukaro.va -o $@

# fit and run the model at every corner of the limits, one corner at a time
model: $(FRONT_END)
	@test -n "$(MODEL_CORNERS)" || { echo "model: no corners in signoff/bukaro.limits.toml" >&2; exit 1; }
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/bukaro.toml model --corner $$corner --samples 0 || exit 1; \
	done

# The PTAT's extraction is simulated with each device's parallel fingers merged into one instance.
ptat-merged: layout
	signoff extract signoff/bukaro_core.toml bukaro_ptat
	python3 layout/merge_fingers.py bukaro_ptat

# The pads are simulated with their diodes' series resistance, which the kit's subcircuits lose.
PADS := bukaro_pad_rf bukaro_pad_tank bukaro_pad_io bukaro_pad_atb
pad-rs: layout
	signoff extract signoff/bukaro_core.toml $(PADS)
	python3 layout/diode_rs.py $(PADS)

# The clamp's 600 fingers are merged as the PTAT's are, since every bench carries the clamp.
clamp-merged: layout
	signoff extract signoff/bukaro_core.toml bukaro_clamp
	python3 layout/merge_fingers.py bukaro_clamp

extract: gate-estimate ptat-merged pad-rs clamp-merged
	signoff run signoff/bukaro_core.toml --only drc,lvs,pex
	signoff extract signoff/bukaro_core.toml

# The top's flat extraction, with M1's gate estimate, the pad diodes' series resistance and merged
# fingers as for the leaves, is what the top's own rows simulate.
macro-netlist: layout
	signoff extract signoff/bukaro_macro.toml bukaro -D simulated=
	python3 layout/gate_estimate.py bukaro bukaro_gate
	python3 layout/diode_rs.py bukaro_gate
	python3 layout/merge_fingers.py bukaro_gate_rs

# The top's abstract, from the same GDS; every shape but the pins is an obstruction.
lef: layout
	@mkdir -p build/lef
	printf 'gds readonly true\ngds read build/layout/bukaro.gds\nload bukaro\nlef write build/lef/bukaro.lef -hide\nquit -noprompt\n' | $(MAGIC) > build/lef/bukaro.log 2>&1
	@test -s build/lef/bukaro.lef || { echo "lef: no build/lef/bukaro.lef, see build/lef/bukaro.log" >&2; exit 1; }
	@echo "lef: build/lef/bukaro.lef"

test: $(FRONT_END) macro-netlist lef
	$(PYTHON) -m pytest -q
	signoff run signoff/bukaro.toml
	@# The two drawn configurations spend most of their time in single-threaded Magic and netgen
	@# runs, so they run side by side and print their reports one after the other.
	@signoff run signoff/bukaro_core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run signoff/bukaro_macro.toml > build/signoff_macro.log 2>&1; macro=$$?; \
	wait $$core; core=$$?; \
	cat build/signoff_core.log build/signoff_macro.log; \
	test $$core -eq 0 -a $$macro -eq 0
	@echo "signoff/pending:"
	@cat signoff/pending

# The datasheet reads the last whole signoff run, the sweeps and the crossings, and makes any that is missing.
signoff-run: $(FRONT_END)
	signoff run signoff/bukaro.toml

datasheet: setup
	@test -f build/signoff/bukaro/report.json || $(MAKE) signoff-run
	@test -f build/sweeps/summary.csv || $(MAKE) sweeps
	@test -f build/crossings/crossings.csv || $(MAKE) crossings
	$(MAKE) sparams
	$(PYTHON) tools/datasheet.py
