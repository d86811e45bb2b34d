# ----------------------------------------------------------------------------
# lef_pins.tcl  Block LEF placed in OpenROAD, pins listed
# ----------------------------------------------------------------------------
# Run as `openroad -exit -no_init tests/lef_pins.tcl` with TECH_LEF, BLOCK_LEF
# and WORK set.

set cell aartil_ota
read_lef $env(TECH_LEF)
read_lef $env(BLOCK_LEF)

# a top with one unconnected instance of the block
set top [file join $env(WORK) top.v]
set handle [open $top w]
puts $handle "module top ();\n  $cell block ();\nendmodule"
close $handle
read_verilog $top
link_design top

set master [[ord::get_db] findMaster $cell]
if {$master eq "NULL"} {
    error "lef_pins: no macro $cell in $env(BLOCK_LEF)"
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set width [expr {[$master getWidth] / double($dbu)}]
set height [expr {[$master getHeight] / double($dbu)}]

# a floorplan with 20 um of core around the block
set die [list 0 0 [expr {$width + 60}] [expr {$height + 60}]]
set core [list 10 10 [expr {$width + 50}] [expr {$height + 50}]]
initialize_floorplan -die_area $die -core_area $core -site unithd
place_inst -name block -location {30 30} -status FIRM

set instance [[ord::get_db_block] findInst block]
set box [$instance getBBox]
puts [format "placed %s at %.3f %.3f size %.3f %.3f status %s" $cell \
          [expr {[$box xMin] / double($dbu)}] [expr {[$box yMin] / double($dbu)}] \
          $width $height [$instance getPlacementStatus]]

foreach terminal [$master getMTerms] {
    puts "pin [$terminal getName] [$terminal getIoType] [$terminal getSigType]"
}
