# ----------------------------------------------------------------------------
# port_order.tcl  Port order of a cell from its port table
# ----------------------------------------------------------------------------
# tclsh scripts/port_order.tcl PORTS ?toml? prints the names in order, or the
# [vars] table that signoff/ota.toml includes.

lassign $argv table form
source $table
if {[llength $ports] == 0 || [llength $ports] % 3 != 0} {
    error "$table: ports holds [llength $ports] words, not name, direction and use triples"
}
set names [lmap {name direction use} $ports {set name}]
switch -- $form {
    "" {
        puts [join $names]
    }
    toml {
        puts "# written by make from $table"
        puts "\[vars\]"
        puts "ports = \"[join $names]\""
    }
    default {
        error "usage: tclsh scripts/port_order.tcl PORTS ?toml?"
    }
}
