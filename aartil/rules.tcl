# ----------------------------------------------------------------------------
# rules.tcl  SKY130 layout rules drawn to by the generators
# ----------------------------------------------------------------------------
# Values are in nm. The last column gives the rule's own minimum where the
# generators draw wider than it.

namespace eval aartil {
    variable rule
    variable rule_name
    variable rule_minimum

    proc define {key value name {minimum ""}} {
        variable rule
        variable rule_name
        variable rule_minimum
        set rule($key) $value
        set rule_name($key) $name
        if {$minimum ne ""} {
            set rule_minimum($key) $minimum
        }
    }

    # grid and device limits
    define grid               5     x.1b
    define mv_w_min           420   difftap.2
    define mv_l_min           500   poly.13
    define mv_diff_width      290   difftap.14

    # poly
    define poly_endcap        130   poly.8
    define poly_space         210   poly.2
    define poly_diff_space    75    poly.4

    # licon on diffusion, tap and poly
    define licon_size         170   licon.1
    define licon_diff_end     60    licon.5c
    define licon_gate_space   65    licon.11      55
    define licon_tap_end      120   licon.7
    define pc_poly_end        80    licon.8a
    define pc_diff_space      235   licon.9

    # li and mcon
    define li_width           170   li.1
    define li_space           170   li.3
    define li_licon_end       80    li.5
    define mcon_size          170   ct.1
    define m1_mcon_side       30    m1.4
    define m1_mcon_end        60    m1.5

    # met1 to met3
    define m1_width           140   m1.1
    define m1_space           140   m1.2
    define via1_size          260   via.1a
    define m1_via1_end        30    via.5a
    define m2_space           140   m2.2
    define via2_size          280   via2.1a
    define m2_via2_end        45    via2.4a
    define m3_via2_side       25    m3.4
    define m3_width           300   m3.1
    define m3_space           300   m3.2

    # taps and wells
    define mvdiff_tap_space   370   difftap.15b
    define tap_width          290   difftap.1     150
    define nwell_tap_enclose  330   difftap.19
    define nwell_width        840   nwell.1
}
