# OttTileThermometer build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

# Leaves and logic not drawn yet are absent here and stand in signoff/pending
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
LOGIC := $(if $(wildcard flow/synth.mk),$(basename $(notdir $(wildcard rtl/*.sv))))

CELL_NETLISTS := $(LEAVES:%=build/cells/%.spice)
LOGIC_NETLISTS := $(LOGIC:%=build/logic/%.spice)

.PHONY: all cells logic test pytest signoff convert curvature clean

all: cells logic

cells: $(CELL_NETLISTS)
logic: $(LOGIC_NETLISTS)

# xschem wants a writable home for its own state
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@grep -qi '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

-include flow/synth.mk
-include layout/layout.mk

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ott.toml

# One fast conversion at typical, read as a temperature
convert: all
	signoff sim signoff/ott.toml system --corner typical
	$(PYTHON) -m ott_thermometer.read build/signoff/ott.sim.system/spec/system/typical/run.log

# Shared curvature k, fitted over the three corners at temperatures that the error row does not judge
FIT_LOGS := $(foreach corner,typical slow fast,build/signoff/ott.sim.trim/spec/trim/$(corner)_fit_1.0/command.log)
# The run misses the error row until the new k is in, so its status is left to write_curvature's own checks.
curvature: all
	-signoff sim signoff/ott.toml trim --samples 0 --at fit=1
	$(PYTHON) -m ott_thermometer.write_curvature $(FIT_LOGS) ott_thermometer/curvature.py

clean:
	rm -rf build
