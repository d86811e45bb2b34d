# ----------------------------------------------------------------------------
# test_aartil.tcl  Unit tests of the aartil row, ring and route plans
# ----------------------------------------------------------------------------
# Runs in plain tclsh: the plans are Tcl lists, so no Magic is needed.

package require tcltest
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root aartil]
package require aartil

proc gate_area {plan} {
    set diff [concat [aartil::on_layer [dict get $plan shapes] mvndiff] \
                     [aartil::on_layer [dict get $plan shapes] mvpdiff]]
    # a finger's poly is one rectangle; straps lie off the diffusion
    return [aartil::overlap_area $diff [aartil::on_layer [dict get $plan shapes] poly]]
}

# ----------------------------------------------------------------------------
# Gate area
# ----------------------------------------------------------------------------

set sizes {
    nfet 0.42  0.5   1
    nfet 2     2     4
    nfet 7.5   2     8
    nfet 1.005 0.75  3
    pfet 0.42  0.5   1
    pfet 2     2     4
    pfet 4     1     6
    pfet 1.235 3.5   5
}
foreach {type w l nf} $sizes {
    test gate_area-$type-$w-$l-$nf "drawn gate area is W x L x nf" -body {
        gate_area [aartil::mos_plan -type $type -w $w -l $l -nf $nf]
    } -result [expr {[aartil::nm $w] * [aartil::nm $l] * $nf}]
}
foreach {type w l nf} {nfet 2 2 4 pfet 1 0.5 2} {
    test gate_area-dummies-$type "dummies add two gates" -body {
        gate_area [aartil::mos_plan -type $type -w $w -l $l -nf $nf -dummies 1]
    } -result [expr {[aartil::nm $w] * [aartil::nm $l] * ($nf + 2)}]
}
test gate_area-device-split "fingers are counted per device" -body {
    set plan [aartil::mos_plan -type nfet -w 7.5 -l 2 -fingers {A A B B B B A A} \
                  -devices {A {gate inn drain n1} B {gate inp drain n2}} -source tail -dummies 1]
    set devices [dict get $plan devices]
    list [dict get $devices A nf] [dict get $devices B nf] [dict get $plan fingers]
} -result {4 4 10}

# ----------------------------------------------------------------------------
# Source and drain regions
# ----------------------------------------------------------------------------

test regions-shared-drain "fingers 2k and 2k+1 share a drain" -body {
    dict get [aartil::mos_plan -type nfet -w 1 -l 1 -fingers {A A B B} \
                  -devices {A {gate g drain d1} B {gate g drain d2}} -source s] regions
} -result {s d1 s d2 s}
test regions-mismatch "a shared drain of two nets stops" -body {
    error_of {aartil::mos_plan -type nfet -w 1 -l 1 -fingers {A B} \
                  -devices {A {gate g drain d1} B {gate g drain d2}}}
} -result "aartil::mos: fingers 0 and 1 share a drain but drive d1 and d2"
test regions-unknown-track "a track for a net the row lacks stops" -body {
    error_of {aartil::mos_plan -type nfet -w 1 -l 1 -nf 2 -source s -tracks {s dd}}
} -result "aartil::mos: track dd in -tracks is no source or drain net of the row"
test regions-track-order "tracks follow -tracks, then the remaining nets" -body {
    set plan [aartil::mos_plan -type nfet -w 1 -l 1 -nf 2 -source s -tracks {d}]
    lmap net {d s} { lindex [lsearch -inline -index 0 [dict get $plan labels] $net] 3 }
} -result {1810 2610}
test regions-three-gates "a row straps at most two gate nets" -body {
    error_of {aartil::mos_plan -type nfet -w 1 -l 1 -fingers {A A B B C C} \
                  -devices {A {gate a drain d} B {gate b drain d} C {gate c drain d}}}
} -match glob -result "*at most two gate nets*"

# ----------------------------------------------------------------------------
# Parameters out of rule
# ----------------------------------------------------------------------------

set limits {
    w-min-ok      {-w 0.42 -l 0.5 -nf 1}    ok
    w-under       {-w 0.415 -l 0.5 -nf 1}   "aartil::mos: W = 0.415 um is under the minimum of 0.42 um"
    l-min-ok      {-w 0.42 -l 0.5 -nf 1}    ok
    l-under       {-w 0.42 -l 0.495 -nf 1}  "aartil::mos: L = 0.495 um is under the minimum of 0.5 um"
    w-off-grid    {-w 1.003 -l 0.5 -nf 1}   "aartil::mos: W = 1.003 um is off the 5 nm grid"
    l-off-grid    {-w 1 -l 0.5025 -nf 1}    "aartil::mos: L = 0.5025 um is off the 5 nm grid"
    nf-zero       {-w 1 -l 0.5 -nf 0}       "aartil::mos: nf must be a whole number of at least 1, not '0'"
    nf-fraction   {-w 1 -l 0.5 -nf 1.5}     "aartil::mos: nf must be a whole number of at least 1, not '1.5'"
    w-garbled     {-w 1x -l 0.5 -nf 1}      "aartil::mos: W must be a number in um, not '1x'"
    w-missing     {-l 0.5 -nf 1}            "aartil::mos: W must be a number in um, not ''"
    type-nokit    {-type nokit -w 1 -l 0.5 -nf 1}  "aartil::mos: device type must be nfet or pfet, not 'nokit'"
    option-odd    {-w 1 -l 0.5 -nf}         "aartil::mos: options come in pairs: -w 1 -l 0.5 -nf"
    option-wrong  {-width 1 -l 0.5 -nf 1}   "aartil::mos: unknown option -width"
    dummies-odd   {-w 1 -l 0.5 -nf 3 -dummies 1}  "aartil::mos: dummies need an even finger count, so that both row ends are sources"
}
foreach {name options expected} $limits {
    test param-$name "out-of-rule parameter stops with its name" -body {
        set message [error_of [list aartil::mos_plan {*}$options]]
        expr {$message eq "no error" ? "ok" : $message}
    } -result $expected
}

# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

set inner {0 0 10000 5000}
foreach type {p n} {
    test ring-closed-$type "a closed ring passes" -body {
        aartil::ring_check [aartil::ring_plan $type $inner] $inner
    } -result ""
}

# opens a 5 nm gap across the bottom tap band
proc cut_bottom {plan width} {
    set tap [dict get $plan tap]
    lassign [dict get $plan band] x1 y1 x2 y2
    set kept {}
    set middle [expr {($x1 + $x2) / 2}]
    foreach shape [dict get $plan shapes] {
        lassign $shape layer a b c d
        if {$layer eq $tap && $b == $y1 && $a == $x1 && $c == $x2} {
            lappend kept [list $layer $a $b $middle $d]
            lappend kept [list $layer [expr {$middle + $width}] $b $c $d]
            continue
        }
        lappend kept $shape
    }
    dict set plan shapes $kept
    return $plan
}
test ring-gap-5nm "a ring with a 5 nm gap fails" -body {
    aartil::ring_check [cut_bottom [aartil::ring_plan p $inner] 5] $inner
} -match glob -result "mvpsd is open*"
test ring-gap-none "the cut with no width stays closed" -body {
    aartil::ring_check [cut_bottom [aartil::ring_plan n $inner] 0] $inner
} -result ""
foreach side {0 1 2 3} {
    test ring-side-missing-$side "a ring missing a side fails" -body {
        set plan [aartil::ring_plan p $inner]
        set taps [aartil::on_layer [dict get $plan shapes] mvpsd]
        set drop [lindex $taps $side]
        set kept {}
        foreach shape [dict get $plan shapes] {
            if {$shape ne $drop} { lappend kept $shape }
        }
        dict set plan shapes $kept
        aartil::ring_check $plan $inner
    } -match glob -result "mvpsd is open*"
}
test ring-no-tap "a ring with no tap fails" -body {
    aartil::ring_gap {{metal1 0 0 10 10}} mvpsd $inner
} -result "no shape on mvpsd"
test ring-apart "two closed rings side by side are two pieces" -body {
    set a [aartil::ring_plan p {0 0 1000 1000}]
    set b [aartil::ring_plan p {5000 0 6000 1000}]
    aartil::ring_gap [concat [dict get $a shapes] [dict get $b shapes]] mvpsd {0 0 1000 1000}
} -result "mvpsd falls into 2 separate pieces"
test ring-gap-limit-ok "a gap at the tap spacing rule passes" -body {
    dict get [aartil::ring_plan p $inner 370] band
} -result {-660 -660 10660 5660}
test ring-gap-limit-under "a gap under the tap spacing rule stops" -body {
    error_of {aartil::ring_plan p $inner 365}
} -result "aartil::ring: gap must be at least 370 nm, not '365'"
test ring-type-nokit "an unknown ring type stops" -body {
    error_of {aartil::ring_plan nokit $inner}
} -result "aartil::ring: ring type must be p or n, not 'nokit'"
test ring-nwell "an n ring sits in n-well 0.33 um past its tap" -body {
    dict get [aartil::ring_plan n $inner] outer
} -result {-1120 -1120 11120 6120}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

test track-to-trunk "a track runs to the far edge of its trunk" -body {
    aartil::track_to_trunk {0 1000 5000 1300} {8000 0 8400 4000}
} -result {{metal2 0 1000 8400 1300} {via2 8060 1010 8340 1290}}
test track-beyond-trunk "a track outside its trunk stops" -body {
    error_of {aartil::track_to_trunk {0 5000 5000 5300} {8000 0 8400 4000}}
} -match glob -result "*lies beyond its trunk"
test track-right-of-trunk "a track that starts right of its trunk stops" -body {
    error_of {aartil::track_to_trunk {9000 1000 9500 1300} {8000 0 8400 4000}}
} -match glob -result "*right of its trunk*"

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------

test labels-ports "ports with a direction and use, and plain labels, pass" -body {
    aartil::check_labels {{inp metal3 0 0 400 800 1 input signal}
                          {vdd metal3 0 0 400 800 5 inout power}
                          {n1 metal3 0 0 400 800 0}}
} -result ""
test labels-direction "a direction out of the list stops with the port named" -body {
    error_of {aartil::check_labels {{out metal3 0 0 400 800 3 output signal}
                                    {inp metal3 0 0 400 800 1 in signal}}}
} -result "aartil::label_all: port inp has direction 'in', not input, output or inout"
test labels-use "a use out of the list stops with the port named" -body {
    error_of {aartil::check_labels {{vss metal3 0 0 400 800 6 inout gnd}}}
} -result "aartil::label_all: port vss has use 'gnd', not signal, power or ground"
test labels-use-missing "a direction without a use stops" -body {
    error_of {aartil::check_labels {{out metal3 0 0 400 800 3 output}}}
} -result "aartil::label_all: port out has use '', not signal, power or ground"
test labels-not-port "a direction on a label that is no port stops" -body {
    error_of {aartil::check_labels {{n1 metal3 0 0 400 800 0 input signal}}}
} -result "aartil::label_all: label n1 has a direction or use but is no port"

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
