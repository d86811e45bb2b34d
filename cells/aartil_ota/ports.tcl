# ----------------------------------------------------------------------------
# ports.tcl  Port table of aartil_ota
# ----------------------------------------------------------------------------

# name, direction and use, in the order of the subcircuit
set ports {
    inp     input   signal
    inn     input   signal
    out     output  signal
    ibias   input   signal
    vdd     inout   power
    vss     inout   ground
}
