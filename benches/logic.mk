# Icarus benches of the logic
LOGIC_RTL := rtl/ott_control.sv rtl/ott_counter.sv rtl/ott_gate_sync.sv
LOGIC_GATES := build/logic/ott_control.v build/logic/ott_counter.v build/logic/ott_gate_sync.v

.PHONY: reset-test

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
