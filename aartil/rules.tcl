# ----------------------------------------------------------------------------
# rules.tcl  SKY130 layout rules drawn to by the generators
# ----------------------------------------------------------------------------
# Values are in nm, areas in nm2. The last column gives the rule's own
# minimum where the generators draw wider than it.

namespace eval aartil {
    variable rule
    variable rule_name
    variable rule_minimum
    variable margin
    variable margin_note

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

    proc define_margin {key value what} {
        variable margin
        variable margin_note
        set margin($key) $value
        set margin_note($key) $what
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
    define m3_area            240000  m3.6

    # taps and wells
    define mvdiff_tap_space   370   difftap.15b
    define tap_width          290   difftap.1     150
    define nwell_tap_enclose  330   difftap.19
    define nwell_width        840   nwell.1

    # ------------------------------------------------------------------------
    # Drawing margins
    # ------------------------------------------------------------------------

    # rows
    define_margin track_width        300   "met2 tracks, over m2.1"
    define_margin strap_clearance    10    "gate strap beyond poly.8 and poly.2"
    define_margin track_pitch        800   "met2 tracks of a row, 0.5 um apart"
    define_margin track_clearance    130   "first track above the top strap"
    define_margin track_lead         50    "track start before its first via1"
    define_margin track_overhang     300   "tracks past the right end of the row"
    define_margin strip_inset        20    "met1 strip from its region's left edge"
    define_margin strip_overhang     10    "met1 strip past its via1 enclosure"

    # rings, trunks and the block
    define_margin ring_gap           500   "ring band to the enclosed shapes"
    define_margin ring_contact_stop  200   "ring contacts short of each corner"
    define_margin row_space          1000  "between rings, and rings to the channel"
    define_margin trunk_width        400   "met3 trunks"
    define_margin trunk_pitch        800   "trunk to trunk, left edges"
    define_margin trunk_end          100   "trunk past its last track"
    define_margin outline            300   "outline past the drawn shapes"
}
