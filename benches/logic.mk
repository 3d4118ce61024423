# Icarus benches of the logic
LOGIC_RTL := rtl/ott_control.sv rtl/ott_counter.sv rtl/ott_gate_sync.sv
LOGIC_GATES := build/logic/ott_control.v build/logic/ott_counter.v build/logic/ott_gate_sync.v

.PHONY: reset-test logic-bench

build/logic/reset_rtl.vvp: benches/reset_test.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(icarus)

build/logic/reset_gates.vvp: benches/reset_test.sv $(LOGIC_GATES)
	$(icarus)

# RTL and mapped gates, every input at 0 and then at 1 through reset; each run prints its own figure
reset-test: build/logic/reset_rtl.vvp build/logic/reset_gates.vvp
	@for view in rtl gates; do for level in 0 1; do \
		log=build/logic/reset_$${view}_$${level}.log; \
		vvp -N build/logic/reset_$$view.vvp +level=$$level > $$log || { cat $$log; exit 1; }; \
		grep -q '^unknown_outputs = ' $$log || { cat $$log; echo "reset test $$view $$level: no figure"; exit 1; }; \
		sed -n "s/^reset_test /reset test $$view /p; /^unknown_outputs = /p" $$log; \
	done; done

# Self-checking bench around the sensor model, on the RTL and on the mapped gates
LOGIC_BENCH := benches/logic_bench.sv model/ott_sensor_model.sv flow/orfs/ott_digital.sv

build/logic/logic_rtl.vvp: $(LOGIC_BENCH) $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(icarus)

build/logic/logic_gates.vvp: $(LOGIC_BENCH) $(LOGIC_GATES)
	$(icarus)

# Each view lists its own misses, and the figure is their sum. A view that stops or prints no figure fails.
logic-bench: build/logic/logic_rtl.vvp build/logic/logic_gates.vvp
	@total=0; for view in rtl gates; do \
		log=build/logic/logic_$$view.log; \
		vvp -N build/logic/logic_$$view.vvp > $$log || { cat $$log; exit 1; }; \
		misses=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log); \
		[ -n "$$misses" ] || { cat $$log; echo "logic bench $$view: no figure"; exit 1; }; \
		grep '^FAIL' $$log | sed "s/^/logic bench $$view /"; \
		sed -n "s/^logic_bench: /logic bench $$view: /p" $$log; \
		total=$$((total + misses)); \
	done; echo "failures = $$total"

# Mapped logic with the gate synchroniser for the convert deck, with the wrapper that brings it to just before ready
build/logic/ott_convert.vvp: benches/convert_logic.sv benches/system_logic.sv benches/ott_logic.sv build/logic/ott_gate_sync.v build/logic/ott_counter.v build/logic/ott_control.v
	@mkdir -p $(@D)
	$(icarus)
