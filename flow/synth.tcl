# Yosys: one rtl module onto the kit's standard cells, as gate Verilog and SPICE
yosys -import

set module   $::env(MODULE)
set output   [file rootname $::env(OUTPUT)]
set kit      $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty  $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice    $kit/spice/sg13g2_stdcell.spice

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# synthesis
# The scan flops are kept out, so a flop that resets to one becomes a
# reset flop between two inverters.
read_liberty -lib $liberty
read_verilog -sv rtl/$module.sv
hierarchy -check -top $module
synth -top $module -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_sdf*
abc -liberty $liberty
opt_merge -share_all
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge
check -assert
tee -q -o $output.stat stat -liberty $liberty
write_verilog -noattr -noexpr $output.v

# cell pin order
# write_spice orders an instance's pins as the cell's module declares them,
# and the Liberty cells carry no such order. The netlist is therefore read
# again over stubs built from the kit's .subckt lines (outputs, inputs,
# VDD VSS), and every cell's supply pins are tied to the module's own.
set used [lsort -unique [regexp -all -inline {sg13g2_[a-z0-9_]+} [slurp $output.v]]]

set directions {}
foreach line [split [slurp $liberty] "\n"] {
    if {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $line -> cell]} { set current $cell }
    if {[regexp {^\s*pin\s*\(\s*"?(\w+)"?\s*\)} $line -> pin]} { set current_pin $pin }
    if {[regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction] && [info exists current_pin]} {
        dict set directions $current.$current_pin $direction
    }
}

set stubs [open $output.stubs.v w]
foreach line [split [slurp $spice] "\n"] {
    if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} { continue }
    if {[lsearch -exact $used $cell] < 0} { continue }
    puts $stubs "(* blackbox *) module $cell ([join $pins {, }]);"
    foreach pin $pins {
        if {[dict exists $directions $cell.$pin]} {
            puts $stubs "  [dict get $directions $cell.$pin] $pin;"
        } else {
            puts $stubs "  inout $pin;"
        }
    }
    puts $stubs "endmodule"
}
close $stubs

# supply-aware SPICE
design -reset
read_verilog $output.stubs.v
read_verilog $output.v
hierarchy -check -top $module
splitnets -ports
opt_clean -purge
add -inout vcore 1
add -inout vssa 1
tee -q -o $output.cells select -list t:sg13g2_*
foreach line [split [slurp $output.cells] "\n"] {
    if {![regexp {^[^/]+/(.+)$} [string trim $line] -> cell]} { continue }
    connect -port $cell VDD vcore
    connect -port $cell VSS vssa
}
file delete $output.cells $output.stubs.v

# write_spice wraps only modules below the top in .subckt, so an empty top is added
add -mod netlist_top
write_spice -top netlist_top -neg vssa -pos vcore $output.spice
