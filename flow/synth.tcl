# Yosys script: rtl/$MODULE.sv onto the kit's standard cells, written as SPICE
yosys -import

set module   $::env(MODULE)
set output   $::env(OUTPUT)
set kit      $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty  $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice    $kit/spice/sg13g2_stdcell.spice

# synthesis
read_liberty -lib $liberty
read_slang rtl/$module.sv --top $module
hierarchy -check -top $module
synth -top $module -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_sdf*
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
tee -o [file rootname $output].stat stat -liberty $liberty
