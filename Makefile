# OttTileThermometer build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

# Leaves and logic not drawn yet are absent here and stand in signoff/pending
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
LOGIC := $(if $(wildcard flow/synth.mk),$(basename $(notdir $(wildcard rtl/*.sv))))

CELL_NETLISTS := $(LEAVES:%=build/cells/%.spice)
WIRED_NETLISTS := $(patsubst cells/%.wires,build/cells/%_wired.spice,$(wildcard cells/*.wires))
LOGIC_NETLISTS := $(LOGIC:%=build/logic/%.spice)

.PHONY: all cells logic test pytest signoff convert curvature clean

all: cells logic build/layout/ott_core.gds

cells: $(CELL_NETLISTS) $(WIRED_NETLISTS)
logic: $(LOGIC_NETLISTS)

# xschem wants a writable home for its own state
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@grep -qi '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# The same leaf with its estimated wire loads, for schematic simulation only, since LVS must not see them
build/cells/%_wired.spice: build/cells/%.spice cells/%.wires
	awk -v wires=cells/$*.wires '/^\.ends/ { while ((getline line < wires) > 0) print line } { print }' $< > $@

-include flow/synth.mk
-include layout/layout.mk
include benches/logic.mk

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails if any of them fails
signoff: all
	status=0; for config in signoff/ott.toml signoff/core.toml; do signoff run $$config || status=1; done; exit $$status

# One fast conversion at typical from just before ready, with its progress, read as a temperature.
# The whole power-up is the system bench's (signoff/ott.toml).
convert: all build/logic/ott_convert.vvp
	$(PYTHON) benches/convert.py

# Shared curvature k, fitted over the three corners at temperatures that the error row does not judge,
# and the typical record's trim codes for the system bench
FIT_LOGS := $(foreach corner,typical slow fast,build/signoff/ott.sim.trim/spec/trim/$(corner)_fit_1.0/command.log)
# The run misses the error row until the new k is in, so its status is left to write_curvature's own checks.
curvature: all
	-signoff sim signoff/ott.toml trim --samples 0 --at fit=1
	$(PYTHON) -m ott_thermometer.write_curvature $(FIT_LOGS) ott_thermometer/curvature.py benches/typical_trim.sp

# Process crossings, run once outside CI
CROSSINGS := slow_low_passives fast_high_passives slow_fast fast_slow fast_low_rail slow_high_rail
CROSSING_BENCHES := startup supply_good core_tc trim

# The next sim of a bench empties its run folder, so each table is copied as the run ends.
# A failed run is listed in build/crossings/failed and the rest go on.
define crossing_run
-signoff sim benches/crossings.toml $(2) --corner $(1) --samples 0 > build/crossings/$(1)/$(2).log 2>&1; \
	status=$$?; cat build/crossings/$(1)/$(2).log; \
	cp build/signoff/crossings.sim.$(2)/spec/table.md build/crossings/$(1)/$(2).table.md 2>/dev/null; \
	cp build/signoff/crossings.sim.$(2)/spec/values.csv build/crossings/$(1)/$(2).values.csv 2>/dev/null; \
	[ $$status -eq 0 ] || { echo "$(1) $(2): exit $$status" >> build/crossings/failed; exit $$status; }

endef

.PHONY: crossings

crossings: cells
	rm -rf build/crossings
	mkdir -p $(CROSSINGS:%=build/crossings/%)
	$(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(call crossing_run,$(corner),$(bench))))
	@if [ -s build/crossings/failed ]; then echo "Failed crossing runs:"; cat build/crossings/failed; \
	else echo "Every crossing run finished"; fi

clean:
	rm -rf build

# Stand-ins for the kit's OSDI libraries that report the first non-finite device (debug/osdi_probe.c).
# Run a copy of a bench's run.sp with SPICE_USERINIT_DIR=build/probe PDK=ihp-sg13g2 ngspice -b run.sp.
OSDI_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
OSDI_LIBRARIES := $(basename $(notdir $(wildcard $(OSDI_DIR)/*.osdi)))

.PHONY: probe
probe: $(OSDI_LIBRARIES:%=build/probe/%.osdi)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
	  $(foreach library,$(OSDI_LIBRARIES),'osdi $(abspath build/probe/$(library).osdi)') > build/probe/.spiceinit

build/probe/%.osdi: debug/osdi_probe.c $(OSDI_DIR)/%.osdi
	@mkdir -p $(@D)
	$(CC) -O2 -Wall -shared -fPIC -DREAL_LIBRARY='"$(OSDI_DIR)/$*.osdi"' -o $@ $< -ldl -lm
