# Logic netlists from rtl/*.sv, and the Icarus view of the mapped logic
SYNTH_SCRIPT := flow/synth.tcl
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
IVERILOG ?= iverilog
KIT_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

# The kit's cell models print a 'sorry' line for every ifnone timing path, which Icarus drops. The cells then
# run without delay, as our benches expect, so those lines are filtered and any other message is kept.
define icarus
$(IVERILOG) -g2012 -o $@ $^ $(KIT_VERILOG) 2> $@.log; status=$$?; \
	grep -v 'sorry: ifnone with an edge-sensitive path is not supported' $@.log >&2; exit $$status
endef

logic: build/logic/ott_system.vvp

# A write_spice jumper would be an ideal source, so a netlist with one is refused.
build/logic/%.spice: rtl/%.sv $(SYNTH_SCRIPT)
	@mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) MODULE=$* OUTPUT=$@ yosys -q -l build/logic/$*.log -c $(SYNTH_SCRIPT)
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -qi '^v' $@ || { echo "$@: jumper source in the netlist"; rm -f $@; exit 1; }

build/logic/%.v: build/logic/%.spice ;

# the three logic modules as mapped gates, for d_cosim in the system bench
build/logic/ott_system.vvp: benches/system_logic.sv benches/ott_logic.sv build/logic/ott_gate_sync.v \
		build/logic/ott_counter.v build/logic/ott_control.v
	$(icarus)
