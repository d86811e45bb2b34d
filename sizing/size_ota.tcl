# ----------------------------------------------------------------------------
# size_ota.tcl  gm/ID sizing of aartil_ota from its targets
# ----------------------------------------------------------------------------
# tclsh sizing/size_ota.tcl search --part N --out FILE
# tclsh sizing/size_ota.tcl size ?options?
# tclsh sizing/size_ota.tcl predict --sizes FILE ?--overrides FILE? --corner NAME ?--vcm V? ?--view V?
# tclsh sizing/size_ota.tcl lengths --sizes FILE ?--overrides FILE?
# tclsh sizing/size_ota.tcl parts

set sizing_dir [file dirname [file normalize [info script]]]
set root [file dirname $sizing_dir]
source [file join $sizing_dir lut.tcl]
source [file join $sizing_dir limits.tcl]
source [file join $sizing_dir model.tcl]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc option {name default} {
    global options
    if {[dict exists $options $name]} {
        return [dict get $options $name]
    }
    if {$default eq "-required"} {
        error "size_ota: --$name is required"
    }
    return $default
}

proc read_sizes {files} {
    if {[catch {aartil_ota::read_sizes $files $aartil_ota::size_names} design]} {
        error "size_ota: $design"
    }
    return $design
}

proc read_wiring {file} {
    if {![file isfile $file]} {
        error "size_ota: no wiring file at $file"
    }
    set reader [interp create]
    if {[catch {$reader eval [list source $file]} message]} {
        interp delete $reader
        error "size_ota: $file: $message"
    }
    set wiring {}
    foreach net {n1 n2 n5 out} {
        foreach name [list wiring($net) wiring_length($net)] {
            if {![$reader eval [list info exists $name]]} {
                interp delete $reader
                error "size_ota: $file gives no $name"
            }
            set value [$reader eval [list set $name]]
            if {![string is double -strict $value] || $value <= 0} {
                interp delete $reader
                error "size_ota: $file gives $name as '$value', not a number above zero"
            }
            dict set wiring $name $value
        }
    }
    dict set wiring commit [$reader eval {expr {[info exists wiring_commit] ? $wiring_commit : "unknown"}}]
    interp delete $reader
    return $wiring
}

# ----------------------------------------------------------------------------
# Rows and wiring
# ----------------------------------------------------------------------------

# Metal2 track length of n1, n2, n5 and out in the rows that the layout
# draws for a design, in um. The layout has no odd mirror count yet, so
# such a design is taken at the next even one.
proc row_memo {design} {
    global track_memo
    if {[dict get $design mirror_units] % 2} {
        dict incr design mirror_units
    }
    set keys {}
    dict for {row names} $aartil_ota::row_sizes {
        set sizes {}
        foreach name $names {
            dict set sizes $name [dict get $design $name]
        }
        set key [list $row $sizes]
        if {![info exists track_memo($key)]} {
            set plan [aartil_ota::$row $sizes]
            set tracks {}
            dict for {net rects} [dict get $plan terminals] {
                foreach rect $rects {
                    lassign $rect x1 y1 x2 y2
                    set sum [expr {[dict exists $tracks $net] ? [dict get $tracks $net] : 0.0}]
                    dict set tracks $net [expr {$sum + ($x2 - $x1) / 1000.0}]
                }
            }
            lassign [aartil::row_box $plan] x1 y1 x2 y2
            set track_memo($key) [list $tracks [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}]]
        }
        lappend keys $key
    }
    return $keys
}

proc track_lengths {design} {
    global track_memo
    set lengths [dict create n1 0.0 n2 0.0 n5 0.0 out 0.0]
    foreach key [row_memo $design] {
        dict for {net length} [lindex $track_memo($key) 0] {
            if {[dict exists $lengths $net]} {
                dict set lengths $net [expr {[dict get $lengths $net] + $length}]
            }
        }
    }
    return $lengths
}

# Area of the rows as stacked, the widest row by the sum of the heights,
# in um2. It leaves out rings, spacing and the trunk channel, and serves
# only to choose among near ties.
proc row_area {design} {
    global track_memo
    set widest 0.0
    set height 0.0
    foreach key [row_memo $design] {
        lassign $track_memo($key) tracks width tall
        set widest [expr {max($widest, $width)}]
        set height [expr {$height + $tall}]
    }
    return [expr {$widest * $height}]
}

# Wiring of a design: each net's extracted wiring scaled by its track
# length against that of the extracted layout.
proc design_wiring {design} {
    global wiring
    set lengths [track_lengths $design]
    set scaled {}
    foreach net {n1 n2 n5 out} {
        dict set scaled $net [expr {[dict get $wiring wiring($net)] * [dict get $lengths $net] \
                                    / [dict get $wiring wiring_length($net)]}]
    }
    return $scaled
}

# diffusion between two gates as drawn: a contact and its gate spacing twice
proc drawn_diffusion {} {
    return [expr {($aartil::rule(licon_size) + 2 * $aartil::rule(licon_gate_space)) / 1000.0}]
}

# ----------------------------------------------------------------------------
# Rows and margins
# ----------------------------------------------------------------------------

# Relative margin of a value against its row's bound, in the row's unit.
proc margin {row value} {
    global target
    lassign [limits::bound $row] side bound
    if {$row eq "offset"} {
        set bound $target(offset_sigma)
    }
    if {$side eq "min"} {
        return [expr {($value - $bound) / abs($bound)}]
    }
    return [expr {($bound - $value) / abs($bound)}]
}

proc figure_of {row} {
    return [dict get {gain gain_db ugf ugf_mhz pm pm_deg idd idd_ua offset vos_mv} $row]
}

# A point where a row is judged: a corner's name, and for a row held at
# input levels the level, written as signoff files it ("tt_3v6_125 vcm=1.3").
# The corner is returned with that level as its vcm.
proc point_corner {point} {
    if {[catch {llength $point} count] || $count < 1 || $count > 2} {
        error "size_ota: cannot read the point '$point'"
    }
    set corner [limits::corner [lindex $point 0]]
    if {$count == 2} {
        set item [lindex $point 1]
        if {![regexp {^vcm=(.+)$} $item -> level] || ![string is double -strict $level]} {
            error "size_ota: cannot read '$item' in the point '$point'"
        }
        dict set corner params vcm [expr {double($level)}]
    }
    return $corner
}

# The points where the specification judges a row: each of its corners,
# at each of its input levels where it is held at levels.
proc row_points {row} {
    set levels [limits::row_levels $row]
    set points {}
    foreach name [limits::row_corners $row] {
        if {[llength $levels] == 0} {
            lappend points $name
        }
        foreach level $levels {
            lappend points [list $name vcm=[format_value $level]]
        }
    }
    return $points
}

# Every row at each of its points, in the order of the global list
# checks. Stops early once a row falls below floor, since the point can
# then no longer be the best, and moves that row and corner to the front,
# as the next point is likely to fall at it too.
proc evaluate {design floor} {
    global target wiring diffusion checks
    if {![info exists checks]} {
        set checks {}
        foreach {row corners} $target(rows) {
            foreach name $corners {
                lappend checks [list $row $name]
            }
        }
    }
    return [evaluate_checks $design $floor checks]
}

# Every row at every point where the specification judges it, for the
# points that the search hands on.
proc evaluate_all {design} {
    global target all_checks
    if {![info exists all_checks]} {
        set all_checks {}
        foreach {row corners} $target(rows) {
            foreach point [row_points $row] {
                lappend all_checks [list $row $point]
            }
        }
    }
    return [evaluate_checks $design -Inf all_checks]
}

proc evaluate_checks {design floor list_name} {
    global diffusion
    upvar #0 $list_name checks
    set result [dict create least Inf rows {}]
    set scaled [design_wiring $design]
    foreach check $checks {
        lassign $check row name
        set figures [ota::figures $design [point_corner $name] layout $scaled $diffusion]
        set value [dict get $figures [figure_of $row]]
        set m [margin $row $value]
        dict set result rows $row $name [list $value $m]
        if {$m < [dict get $result least]} {
            dict set result least $m
            dict set result binding "$row at $name"
        }
        if {$m < $floor} {
            set index [lsearch -exact $checks $check]
            set checks [linsert [lreplace $checks $index $index] 0 $check]
            dict set result stopped 1
            return $result
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

proc design_of {values} {
    global fixed target search
    set design [dict create \
        pair_fingers $fixed(pair_fingers) load_fingers $fixed(load_fingers) \
        sink_fingers $fixed(sink_fingers) bias_fingers $fixed(bias_fingers) \
        bias_units $fixed(bias_units) bias_w $search(bias_w) bias_l $search(bias_l) \
        bias_current $target(bias_current) avt_nfet $target(avt_nfet) avt_pfet $target(avt_pfet)]
    return [dict merge $design $values]
}

# Nominal supply current of a pair of B and tail count, from the bias
# current and the mirror ratios alone.
proc nominal_idd {load_units mirror_units tail_units} {
    global target fixed
    set b [expr {double($mirror_units) / $load_units}]
    return [expr {$target(bias_current) * (1 + double($tail_units) / $fixed(bias_units) * (1 + $b)) * 1e6}]
}

# Branch and bound over one ratio of the space. The best point so far sets
# the floor, less a slack so that near ties survive the rounded lookups,
# and a point is dropped at its first row under it. The sink sizes are
# varied innermost, so that the tail, pair and load part of the operating
# point is worked out once for all of them.
proc search_part {index} {
    global search fixed
    set ratio [lindex $search(ratios) $index]
    if {$ratio eq ""} {
        error "size_ota: no ratio $index (0 to [expr {[llength $search(ratios)] - 1}])"
    }
    lassign $ratio load_units mirror_units
    lassign [limits::bound idd] side idd_limit
    set floor -Inf
    set kept {}
    set count 0
    set outside 0
    set screened 0
    set points_per_tail [expr {[llength $search(pair_w)] * [llength $search(pair_l)] * [llength $search(pair_units)] \
        * [llength $search(load_fw)] * [llength $search(load_l)] * [llength $search(sink)] * [llength $search(sink_l)]}]
    foreach tail_units $search(tail_units) {
      if {[nominal_idd $load_units $mirror_units $tail_units] > $idd_limit} {
        incr screened $points_per_tail
        continue
      }
      foreach pair_w $search(pair_w) {
        foreach pair_units $search(pair_units) {
          foreach pair_l $search(pair_l) {
            foreach load_fw $search(load_fw) {
              foreach load_l $search(load_l) {
                foreach sink $search(sink) {
                  lassign $sink sink_fw sink_units
                  foreach sink_l $search(sink_l) {
                    incr count
                    set design [design_of [dict create \
                        pair_w $pair_w pair_l $pair_l pair_units $pair_units \
                        load_w [expr {$load_fw * $fixed(load_fingers)}] load_l $load_l \
                        load_units $load_units mirror_units $mirror_units \
                        sink_w [expr {$sink_fw * $fixed(sink_fingers)}] sink_l $sink_l sink_units $sink_units \
                        tail_units $tail_units]]
                    if {[catch {evaluate $design $floor} result options]} {
                      # only a lookup outside the tables drops a point
                      if {![string match "lut: *" $result]} {
                        return -options $options $result
                      }
                      incr outside
                      continue
                    }
                    if {[dict exists $result stopped]} {
                      continue
                    }
                    set least [dict get $result least]
                    lappend kept [list $least $design]
                    set floor [expr {max($floor, $least - $search(slack))}]
                  }
                }
              }
            }
          }
        }
      }
    }
    set kept [lsort -real -decreasing -index 0 $kept]
    set best [expr {[llength $kept] ? [lindex $kept 0 0] : -Inf}]
    set handed {}
    foreach item $kept {
        if {[lindex $item 0] < $best - $search(window) || [llength $handed] >= $search(kept)} {
            break
        }
        lappend handed $item
    }
    return [dict create ratio $ratio count $count outside $outside screened $screened \
                survived [llength $kept] kept $handed]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

proc format_value {value} {
    if {$value == int($value)} {
        return [expr {int($value)}]
    }
    return [format %g $value]
}

proc write_sizes {path design} {
    set lines {}
    lappend lines "# [string repeat - 76]"
    lappend lines "# sizes.tcl  Device sizes of aartil_ota"
    lappend lines "# [string repeat - 76]"
    lappend lines "# Generated by sizing/size_ota.tcl (make size) and adopted by make"
    lappend lines "# adopt-sizes. Layout-driven changes go into overrides.tcl with a reason."
    lappend lines "# Widths and lengths are in um, counts are whole unit devices. A unit is"
    lappend lines "# drawn as *_fingers fingers of equal width, and the schematic gives each"
    lappend lines "# device nf = units x fingers."
    set labels {
        pair_row "input pair M1, M2"
        load_row "pmos loads M3, M4 and mirrors M5, M6"
        sink_row "nmos mirror M7, M8"
        bias_row "bias diode M9 and tail M10"
    }
    dict for {row names} $aartil_ota::row_sizes {
        lappend lines "" "# [dict get $labels $row]"
        foreach name $names {
            lappend lines [format "set %-15s %s" $name [format_value [dict get $design $name]]]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc fixed {value digits} {
    return [format "%.${digits}f" $value]
}

proc ratio_text {design} {
    set load [dict get $design load_units]
    set mirror [dict get $design mirror_units]
    return "$mirror/$load"
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc size_rows {design} {
    set rows {}
    foreach {devices w l units fingers} [list \
            "M1, M2" pair_w pair_l pair_units pair_fingers \
            "M3, M4" load_w load_l load_units load_fingers \
            "M5, M6" load_w load_l mirror_units load_fingers \
            "M7, M8" sink_w sink_l sink_units sink_fingers \
            "M9" bias_w bias_l bias_units bias_fingers \
            "M10" bias_w bias_l tail_units bias_fingers] {
        lappend rows "| $devices | [format_value [dict get $design $w]] µm | [format_value [dict get $design $l]] µm | [dict get $design $units] | [dict get $design $fingers] |"
    }
    return $rows
}

# Each row at its worst corner over the corners where it is judged, and
# at the corners the search took.
proc margin_rows {result} {
    global target
    set rows {}
    foreach {row corners} $target(rows) {
        lassign [limits::bound $row] side bound
        if {$row eq "offset"} {
            set bound $target(offset_sigma)
        }
        lassign [worst_point $result $row] name value m
        lappend rows "| $row | $name | [join $corners {, }] | $side [format_value $bound] | [fixed $value 2] | [fixed [expr {100 * $m}] 1] % |"
    }
    return $rows
}

# The point of a row where its margin is least, with the value and margin.
proc worst_point {result row} {
    set worst ""
    dict for {name item} [dict get $result rows $row] {
        lassign $item value m
        if {$worst eq "" || $m < [lindex $worst 2]} {
            set worst [list $name $value $m]
        }
    }
    return $worst
}

proc point_sizes {design} {
    return "B = [ratio_text $design], load [format_value [dict get $design load_w]]/[format_value [dict get $design load_l]], sink [dict get $design sink_units] x [format_value [dict get $design sink_w]]/[format_value [dict get $design sink_l]]"
}

# The highest supply and the lowest level of the gain row, where M6 has the
# most voltage across it.
proc conductance_point {} {
    set vdd [tcl::mathfunc::max {*}[lmap name [limits::names] {dict get [limits::corner $name] vdd}]]
    set levels [limits::row_levels gain]
    if {![llength $levels]} {
        error "size_ota: the gain row is held at no input level"
    }
    return [list $vdd [tcl::mathfunc::min {*}$levels]]
}

# gds of M6 and M8 at that level at each corner of that supply
proc conductance_rows {design} {
    global diffusion
    lassign [conductance_point] vdd level
    set scaled [design_wiring $design]
    set rows {}
    lappend rows "| Corner | VSD6 | gds6 | VEA6 | VDS8 | gds8 | VEA8 | Share of M6 | Sets the gain | Gain |"
    lappend rows "|---|---|---|---|---|---|---|---|---|---|"
    foreach name [limits::names] {
        if {[dict get [limits::corner $name] vdd] != $vdd} {
            continue
        }
        set f [ota::figures $design [point_corner [list $name vcm=[format_value $level]]] layout $scaled $diffusion]
        set gds6 [dict get $f gds6_ns]
        set gds8 [dict get $f gds8_ns]
        set share [expr {$gds6 / ($gds6 + $gds8)}]
        set device [expr {$gds6 >= $gds8 ? "M6" : "M8"}]
        lappend rows "| $name | [fixed [dict get $f vds6] 2] V | [fixed $gds6 1] nS | [fixed [dict get $f vea6] 1] V | [fixed [dict get $f vds8] 2] V | [fixed $gds8 1] nS | [fixed [dict get $f vea8] 1] V | [fixed [expr {100 * $share}] 0] % | $device | [fixed [dict get $f gain_db] 2] dB |"
    }
    return $rows
}

proc point_line {item} {
    lassign $item least design result
    return "B = [ratio_text $design] ([dict get $design load_units] load units to [dict get $design mirror_units] mirror units), tail [dict get $design tail_units] units, pair [dict get $design pair_units] x [format_value [dict get $design pair_w]]/[format_value [dict get $design pair_l]], load [format_value [dict get $design load_w]]/[format_value [dict get $design load_l]], sink [dict get $design sink_units] x [format_value [dict get $design sink_w]]/[format_value [dict get $design sink_l]]: smallest margin [fixed [expr {100 * $least}] 1] % ([dict get $result binding])"
}

proc write_report {path totals start best best_drawable exact} {
    global target wiring diffusion
    lassign $best_drawable least design result
    set lines {}
    lappend lines "# Sizing of aartil_ota" ""
    lappend lines "Generated by sizing/size_ota.tcl (make size) from the tables in build/lut, the limits of signoff/ota.limits.toml, the targets of sizing/targets.tcl and the wiring of sizing/wiring.tcl (layout [dict get $wiring commit]). The figures below are predictions of the gm/ID model on the layout view, with drawn junction areas ([format_value $diffusion] µm of diffusion between gates) and the wiring capacitance of that file, not simulation results." ""

    lappend lines "## 1 Adopted point" ""
    global tie search
    lappend lines "The point below is the one of least row area among the [dict get $tie count] points that the current layout can draw (an even unit count on M5 and M6) and whose smallest margin lies within [fixed [expr {100 * $search(tie)}] 1] % of the largest, [fixed [expr {100 * [dict get $tie top]}] 1] %. Margins that close are inside the model's error. Its row area is [fixed [row_area $design] 0] µm², rings and routing left out. Its sizes are written to build/sizing/sizes.tcl." ""
    lappend lines "| Devices | W per unit | L | Units | Fingers per unit |" "|---|---|---|---|---|"
    lappend lines {*}[size_rows $design] ""
    lappend lines "The search judged each row at the points of the third column. The points it handed on, this one among them, were then predicted at every corner and input level where the specification judges the row, and the table gives the worst of those. The margin is taken in the row's own unit, against the offset target of [format_value $target(offset_sigma)] mV in place of the 3 mV limit." ""
    lappend lines "| Row | Worst point | Points of the search | Bound | Predicted | Margin |" "|---|---|---|---|---|---|"
    lappend lines {*}[margin_rows $result] ""
    if {$least < 0} {
        lappend lines "No drawable point meets every target. The binding row is [dict get $result binding], [fixed [expr {-100 * $least}] 1] % short." ""
    }

    lappend lines "## 2 Best point and best drawable point" ""
    lappend lines "The search covered [expr {[dict get $totals count] + [dict get $totals screened]}] points over B, the tail count, and the lengths, widths and unit counts of each device group. [dict get $totals screened] of them belong to pairs of B and tail count whose nominal supply current, [format_value [expr {$target(bias_current) * 1e6}]] µA (1 + tail units (1 + B)), is over the idd limit, and were not evaluated. Of the [dict get $totals count] evaluated, [dict get $totals outside] left the tables and were dropped, and [dict get $totals survived] survived the bound. The search ran on rounded table lookups at the corners of Section 1, and the [expr {[llength $exact] + [dict get $totals outside_exact]}] points nearest the best of each ratio were evaluated again without rounding at every corner and input level of the specification, where [dict get $totals outside_exact] of them left the tables and were dropped. The two best are given below." ""
    lappend lines "- Best point: [point_line $best]"
    lappend lines "- Best drawable point: [point_line $best_drawable]"
    set committed [evaluate_all $start]
    lappend lines "- Committed sizes before this run (cells/aartil_ota/sizes.tcl): [point_line [list [dict get $committed least] $start $committed]]" ""
    lappend lines "The ten best points follow." ""
    lappend lines "| Rank | Smallest margin | Binding row | B | Tail | Pair | Load | Sink |" "|---|---|---|---|---|---|---|---|"
    set rank 0
    foreach item [lrange $exact 0 9] {
        lassign $item m d r
        incr rank
        lappend lines "| $rank | [fixed [expr {100 * $m}] 1] % | [dict get $r binding] | [ratio_text $d] | [dict get $d tail_units] | [dict get $d pair_units] x [format_value [dict get $d pair_w]]/[format_value [dict get $d pair_l]] | [dict get $d load_units]+[dict get $d mirror_units] x [format_value [dict get $d load_w]]/[format_value [dict get $d load_l]] | [dict get $d sink_units] x [format_value [dict get $d sink_w]]/[format_value [dict get $d sink_l]] |"
    }
    lappend lines ""

    set scaled [design_wiring $design]
    set tt [ota::figures $design [limits::corner tt] layout $scaled $diffusion]
    lappend lines "## 3 Gain and unity-gain frequency at tt" ""
    lappend lines "At tt (3.3 V, 27 °C) the adopted point is predicted as follows." ""
    lappend lines "| Quantity | Value |" "|---|---|"
    lappend lines "| B | [ratio_text $design] |"
    lappend lines "| tail current | [fixed [dict get $tt itail_ua] 2] µA |"
    lappend lines "| (gm/ID)1,2 | [fixed [dict get $tt gm_id1] 2] 1/V |"
    lappend lines "| VEA6, VEA8 | [fixed [dict get $tt vea6] 1] V, [fixed [dict get $tt vea8] 1] V |"
    lappend lines "| AV0 = (gm/ID)1,2 VEA6 VEA8 / (VEA6 + VEA8) | [fixed [dict get $tt av0_method_db] 2] dB |"
    lappend lines "| Eq. (3) as printed, B4,6 (gm/ID)1,2 VEA6 VEA8 / (VEA6 + VEA8) | [fixed [dict get $tt av0_printed_db] 2] dB |"
    lappend lines "| DC loop gain from the full model | [fixed [dict get $tt gain_db] 2] dB |"
    lappend lines "| fT = B4,6 (gm/ID)1,2 ID1,2 / (2 pi CL) | [fixed [dict get $tt ft_mhz] 2] MHz |"
    lappend lines "| unity-gain frequency from the full model | [fixed [dict get $tt ugf_mhz] 2] MHz |"
    lappend lines "| phase margin | [fixed [dict get $tt pm_deg] 2] degrees |"
    lappend lines "| supply current | [fixed [dict get $tt idd_ua] 2] µA |" ""
    lappend lines "The printed form of Eq. (3) keeps B4,6, but the output conductances of M6 and M8 scale with their current B4,6 ID1,2, so B4,6 cancels when VEA is taken at each device's own current. The printed form therefore reads 20 log10(B) = [fixed [expr {20 * log10([dict get $tt b])}] 2] dB high." ""

    lassign [conductance_point] vdd level
    set vdd [format_value $vdd]
    set level [format_value $level]
    lappend lines "## 4 Output conductance at $level V and $vdd V" ""
    lappend lines "The output conductance gout = gds6 + gds8 sets the DC gain. At $vdd V and vcm = $level V, M6 holds [format_value [expr {$vdd - $level}]] V across drain and source and M8 $level V. The table below gives both devices there for the adopted point ([point_sizes $design]) and names the device that carries the larger part of gout." ""
    lappend lines {*}[conductance_rows $design] ""
    set same 1
    foreach name $aartil_ota::size_names {
        if {[dict get $start $name] != [dict get $design $name]} {
            set same 0
        }
    }
    if {$same} {
        lappend lines "The committed sizes before this run are the adopted ones." ""
    } else {
        lappend lines "For the committed sizes before this run ([point_sizes $start]) the figures are as follows." ""
        lappend lines {*}[conductance_rows $start] ""
    }

    set worst_pm [lindex [worst_point $result pm] 0]
    set ss [ota::figures $design [point_corner $worst_pm] layout $scaled $diffusion]
    lappend lines "## 5 Poles at $worst_pm" ""
    lappend lines "The phase margin of the adopted point is least at $worst_pm, where its poles are as follows." ""
    lappend lines "The node capacitances include gate, overlap and drawn junction capacitance and the wiring. The wiring of each net is the extracted wiring of sizing/wiring.tcl, scaled by the net's metal2 track length in the rows of this point against that of the extracted layout, which gives n1 [fixed [dict get $scaled n1] 1] fF, n2 [fixed [dict get $scaled n2] 1] fF, n5 [fixed [dict get $scaled n5] 1] fF and out [fixed [dict get $scaled out] 1] fF." ""
    lappend lines "| Node | Capacitance | Pole |" "|---|---|---|"
    foreach {node pole} {n1 p1 n2 p2 n5 p5} {
        lappend lines "| $node | [fixed [dict get $ss c_${node}_ff] 1] fF | [fixed [dict get $ss ${pole}_mhz] 1] MHz |"
    }
    lappend lines "| out | [fixed [dict get $ss c_out_ff] 1] fF | dominant |" ""
    lappend lines "With these the unity-gain frequency is [fixed [dict get $ss ugf_mhz] 2] MHz and the phase margin [fixed [dict get $ss pm_deg] 2] degrees." ""

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

# Inputs are taken from the project at --root, by default the folder above
# this script, so that a patched copy of sizing/ reads the project's own.
proc setup {{wiring_too 1}} {
    global target search fixed wiring diffusion sizing_dir root
    set root [file normalize [option root $root]]
    source [option targets [file join $sizing_dir targets.tcl]]
    lappend ::auto_path [file join $root aartil]
    package require aartil
    source [file join $root cells aartil_ota rows.tcl]
    if {!$wiring_too} {
        return
    }
    lut::load [option lut [file join $root build lut]]
    limits::load [option limits [file join $root signoff ota.limits.toml]]
    set wiring [read_wiring [option wiring [file join $root sizing wiring.tcl]]]
    set diffusion [drawn_diffusion]
}

# Track lengths of the sizes given, as make wiring records them.
proc command_lengths {} {
    setup 0
    set files [list [option sizes -required]]
    if {[dict exists $::options overrides]} {
        lappend files [option overrides ""]
    }
    set lengths [track_lengths [design_of [read_sizes $files]]]
    set items {}
    foreach net {n1 n2 n5 out} {
        lappend items $net=[format %.2f [dict get $lengths $net]]
    }
    puts [join $items ,]
}

proc command_predict {} {
    global target wiring diffusion
    setup
    set files [list [option sizes -required]]
    if {[dict exists $::options overrides]} {
        lappend files [option overrides ""]
    }
    set design [design_of [read_sizes $files]]
    set view [option view schematic]
    if {$view ni {schematic layout}} {
        error "size_ota: --view must be schematic or layout, not $view"
    }
    set point [option corner -required]
    if {[dict exists $::options vcm]} {
        lappend point vcm=[option vcm ""]
    }
    set figures [ota::figures $design [point_corner $point] $view [design_wiring $design] $diffusion]
    foreach name {gain_db ugf_mhz pm_deg vos_mv idd_ua vos_systematic_mv ft_mhz
                  av0_method_db av0_printed_db itail_ua gm_id1 gm_id3 gm_id7 vea6 vea8
                  gds6_ns gds8_ns vds6 vds8
                  c_n1_ff c_n2_ff c_n5_ff c_out_ff p1_mhz p2_mhz p5_mhz} {
        puts [format "%-18s = %.6g" $name [dict get $figures $name]]
    }
}

proc command_parts {} {
    global search sizing_dir
    source [option targets [file join $sizing_dir targets.tcl]]
    for {set part 0} {$part < $search(parts)} {incr part} {
        puts $part
    }
}

# One part of the search, every ratio whose index leaves the part's number
# when divided by the part count, a line each, for command_size to gather.
proc command_search {} {
    global root search
    setup
    set part [option part -required]
    if {![string is integer -strict $part] || $part < 0 || $part >= $search(parts)} {
        error "size_ota: --part must be 0 to [expr {$search(parts) - 1}], not '$part'"
    }
    set out [option out -required]
    set ota::memo_step 0.002
    set lines {}
    for {set index $part} {$index < [llength $search(ratios)]} {incr index $search(parts)} {
        lappend lines [search_part $index]
    }
    file mkdir [file dirname $out]
    set channel [open $out.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $out.tmp $out
}

# The ratios of every part, each exactly once.
proc read_parts {folder} {
    global search
    array set found {}
    for {set part 0} {$part < $search(parts)} {incr part} {
        set file [file join $folder $part.txt]
        if {![file isfile $file]} {
            error "size_ota: no search part $file (make size writes it)"
        }
        set channel [open $file r]
        set text [string trim [read $channel]]
        close $channel
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[catch {dict size $line}]} {
                error "size_ota: $file line $number is not a dict"
            }
            foreach key {ratio count outside screened survived kept} {
                if {![dict exists $line $key]} {
                    error "size_ota: $file line $number gives no $key"
                }
            }
            set index [lsearch -exact $search(ratios) [dict get $line ratio]]
            if {$index < 0 || $index % $search(parts) != $part} {
                error "size_ota: $file line $number holds ratio {[dict get $line ratio]}, which is not of part $part"
            }
            if {[info exists found($index)]} {
                error "size_ota: $file holds ratio {[dict get $line ratio]} twice"
            }
            set found($index) $line
        }
    }
    set lines {}
    for {set index 0} {$index < [llength $search(ratios)]} {incr index} {
        if {![info exists found($index)]} {
            error "size_ota: the search parts in $folder hold no ratio {[lindex $search(ratios) $index]}"
        }
        lappend lines $found($index)
    }
    return $lines
}

# Among drawable points within the tie window of the best, the one of
# least row area is taken, as the margins there are inside the model's
# error and the smaller layout carries less wiring. The global tie keeps
# the window's best margin and point count for the report.
proc adopted_point {exact} {
    global search tie
    set drawable {}
    foreach item [lsort -real -decreasing -index 0 $exact] {
        if {[dict get [lindex $item 1] mirror_units] % 2 == 0} {
            lappend drawable $item
        }
    }
    if {![llength $drawable]} {
        error "size_ota: no drawable point survived the search"
    }
    set top [lindex $drawable 0 0]
    set best_drawable {}
    set tie [dict create count 0 top $top]
    foreach item $drawable {
        if {[lindex $item 0] < $top - $search(tie)} {
            break
        }
        dict incr tie count
        set area [row_area [lindex $item 1]]
        if {$best_drawable eq "" || $area < $least_area} {
            set best_drawable $item
            set least_area $area
        }
    }
    return $best_drawable
}

# The survivors of every part judged at every point of the specification.
# A survivor that leaves the tables at a point the search did not judge is
# dropped and counted, as the search drops such points.
proc judge_survivors {parts} {
    set totals [dict create count 0 outside 0 screened 0 survived 0 outside_exact 0]
    set exact {}
    foreach part $parts {
        foreach key {count outside screened survived} {
            dict incr totals $key [dict get $part $key]
        }
        foreach item [dict get $part kept] {
            set design [lindex $item 1]
            if {[catch {evaluate_all $design} result options]} {
                if {![string match "lut: *" $result]} {
                    return -options $options $result
                }
                dict incr totals outside_exact
                continue
            }
            lappend exact [list [dict get $result least] $design $result]
        }
    }
    return [list $totals $exact]
}

proc command_size {} {
    global target search wiring diffusion root
    setup
    set out [option out [file join $root build sizing]]
    set parts [option parts [file join $out part]]
    file mkdir $out

    # every part of the search, its survivors evaluated again without the
    # rounded memo
    lassign [judge_survivors [read_parts $parts]] totals exact
    if {![llength $exact]} {
        error "size_ota: no point of the search stayed inside the tables"
    }
    set exact [lsort -real -decreasing -index 0 $exact]
    set best [lindex $exact 0]
    set best_drawable [adopted_point $exact]

    # the committed sizes, for comparison
    set start [design_of [read_sizes [list [option start [file join $root cells aartil_ota sizes.tcl]]]]]
    write_sizes [file join $out sizes.tcl] [lindex $best_drawable 1]
    write_report [file join $out report.md] $totals $start $best $best_drawable $exact
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists size_ota_library]} {
    return
}
set command [lindex $argv 0]
set options {}
foreach {name value} [lrange $argv 1 end] {
    if {![regexp {^--([a-z]+)$} $name -> key] || $value eq ""} {
        puts stderr "size_ota: cannot read the options [lrange $argv 1 end]"
        exit 2
    }
    dict set options $key $value
}
set commands {size command_size search command_search parts command_parts predict command_predict lengths command_lengths}
if {![dict exists $commands $command]} {
    puts stderr "usage: tclsh sizing/size_ota.tcl size|search|parts|predict|lengths ?--name value ...?"
    exit 2
}
if {[catch {[dict get $commands $command]} message]} {
    puts stderr $message
    exit 1
}
