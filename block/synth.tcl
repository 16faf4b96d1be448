# Blat block gate: yosys synthesis of block/blat_block.v into the netlist ORFS takes through
# SYNTH_NETLIST_FILES (block/config.mk). Run as `yosys -c block/synth.tcl` with (signoff/block.py
# sets them):
#   BLAT_RTL              the RTL files
#   DESIGN_NAME           the top module
#   BLAT_KIT_LIBS         the kit's typ Liberty: flip-flops and logic are mapped onto it
#   BLAT_LIBS             the Blat typ Liberty: the cells the RTL instantiates, and the clock gates
#   DONT_USE_CELLS        the platform's (ORFS), kept out of every mapping
#   TIEHI_CELL_AND_PORT, TIELO_CELL_AND_PORT   the platform's tie cells
#   BLAT_SYNTH_NETLIST    the netlist written
#
# Clock gates: `clockgate -liberty` turns each set of flip-flops sharing a clock and an enable
# into enable-less flip-flops behind one clock_gating_integrated_cell of the Liberty files
# (the kit's and Blat's; the kit's gates are dont_use). Among them it takes the cell with the
# fewest clock_gate_test_pin pins, then the smallest area, and ties those test pins to 0:
# blat_lgcp_1 wherever it may. In a test domain (the modules of
# test_domains) blat_lgcp_1 is dont_use, so clockgate takes blat_slgcp_1, and this script
# connects the module's test enable port (test_enable) to every SCE clockgate tied low, as a
# scan insertion would.
yosys -import

set test_domains {blat_block_tdom}
set test_enable te

foreach var {BLAT_RTL DESIGN_NAME BLAT_KIT_LIBS BLAT_LIBS BLAT_SYNTH_NETLIST
             TIEHI_CELL_AND_PORT TIELO_CELL_AND_PORT} {
  if { ![info exists ::env($var)] || $::env($var) eq "" } {
    error "synth.tcl: $var is not set"
  }
}
set top $::env(DESIGN_NAME)
set dont_use {}
foreach cell [expr { [info exists ::env(DONT_USE_CELLS)] ? $::env(DONT_USE_CELLS) : {} }] {
  lappend dont_use -dont_use $cell
}
set kit_libs {}
foreach lib $::env(BLAT_KIT_LIBS) { lappend kit_libs -liberty $lib }
set blat_libs {}
foreach lib $::env(BLAT_LIBS) { lappend blat_libs -liberty $lib }

# Every Liberty cell as a black box: the RTL instantiates Blat cells by name.
foreach lib [concat $::env(BLAT_KIT_LIBS) $::env(BLAT_LIBS)] {
  read_liberty -overwrite -setattr liberty_cell -lib $lib
}
read_verilog -sv {*}$::env(BLAT_RTL)
hierarchy -check -top $top

# Coarse synthesis, hierarchy kept: enabled registers are $dffe/$adffe cells now.
synth -top $top -run :fine

# Test domains first: blat_slgcp_1, test pins to the test enable.
foreach module $test_domains {
  clockgate {*}$kit_libs {*}$blat_libs {*}$dont_use -dont_use blat_lgcp_1 $module
  yosys cd $module
  set icgs [tee -q -s result.string select -list t:blat_slgcp_1]
  if { [llength $icgs] == 0 } {
    error "synth.tcl: clockgate put no blat_slgcp_1 in test domain $module"
  }
  set i 0
  foreach icg $icgs {
    set name cg_test_$i
    yosys rename [lindex [split $icg /] end] $name
    connect -port $name SCE $test_enable
    incr i
  }
  yosys cd ..
}
# Every other enabled register: blat_lgcp_1.
clockgate {*}$kit_libs {*}$blat_libs {*}$dont_use $top
yosys cd $top
set i 0
foreach icg [tee -q -s result.string select -list t:blat_lgcp_1] {
  yosys rename [lindex [split $icg /] end] cg_$i
  incr i
}
yosys cd ..

flatten
synth -top $top -flatten -run fine:check
dfflibmap {*}$kit_libs {*}$dont_use
opt
setundef -zero
abc {*}$kit_libs {*}$dont_use
splitnets
opt_clean -purge
hilomap -singleton -hicell {*}$::env(TIEHI_CELL_AND_PORT) -locell {*}$::env(TIELO_CELL_AND_PORT)
opt_clean -purge
check -assert -mapped
stat {*}$kit_libs {*}$blat_libs
write_verilog -noattr -noexpr -nohex -nodec $::env(BLAT_SYNTH_NETLIST)
