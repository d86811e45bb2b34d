# ----------------------------------------------------------------------------
# test_mos_magic.tcl  Rows drawn in Magic, checked by DRC and extraction
# ----------------------------------------------------------------------------
# Run through scripts/magic_batch.tcl from the project's root. Each row is
# drawn in its own ring, checked with Magic's full rules, extracted, and its
# devices compared with the requested fingers, W and L.

set root [pwd]
lappend auto_path [file join $root aartil]
package require aartil

set work [file join $root build tests magic]
file mkdir $work
cd $work

set cases {
    nfet_min    nfet 0.42  0.5  2  0  p
    nfet_pair   nfet 7.5   2    4  1  p
    nfet_odd    nfet 1.005 0.75 3  0  p
    pfet_min    pfet 0.42  0.5  2  0  n
    pfet_load   pfet 2     2    4  1  n
    pfet_long   pfet 1.235 3.5  2  1  n
}
set passed 0
set failed 0
set results [dict create]

# Every row is extracted before the full DRC style is set: once this Magic
# has switched to drc(full), it extracts no nfet_g5v0d10v5 inside a p ring.
foreach {name type w l nf dummies ring} $cases {
    set plan [aartil::mos $name -type $type -w $w -l $l -nf $nf -dummies $dummies -source s]
    set inner [aartil::row_box $plan]
    aartil::ring $ring $inner
    save $name

    extract all
    ext2spice lvs
    ext2spice
    set spice [read [open $name.spice]]
    set found 0
    set wrong {}
    foreach line [split $spice \n] {
        if {![regexp -nocase {sky130_fd_pr__(n|p)fet_g5v0d10v5} $line -> kind]} continue
        if {![regexp -nocase {\mw=([0-9.e+-]+)} $line -> ew] || ![regexp -nocase {\ml=([0-9.e+-]+)} $line -> el]} {
            lappend wrong "unread device line: $line"
            continue
        }
        if {"${kind}fet" ne $type} { lappend wrong "device of type ${kind}fet" }
        if {abs($ew - $w) > 1e-6 || abs($el - $l) > 1e-6} { lappend wrong "w=$ew l=$el" }
        incr found
    }
    dict set results $name [list $found [expr {$nf + 2 * $dummies}] $wrong]
}

# control: a poly bar 0.1 um beside a gate must show as a DRC error
set plan [aartil::mos_plan -type nfet -w 1 -l 0.5 -nf 1 -source s]
aartil::new_cell poly_close
aartil::paint [concat [dict get $plan shapes] [list [aartil::rect poly 900 -500 1100 -200]]]
save poly_close

drc style drc(full)
load poly_close
select top cell
drc check
drc catchup
set errors [drc list count total]
if {$errors ne "" && $errors > 0} {
    puts "ok poly_close: $errors DRC errors found"
    incr passed
} else {
    puts "FAIL poly_close: no DRC error found"
    incr failed
}

dict for {name result} $results {
    lassign $result found expected wrong
    load $name
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors eq ""} { set errors 0 }
    if {$errors == 0 && $found == $expected && [llength $wrong] == 0} {
        puts "ok $name: $found devices, no DRC error"
        incr passed
    } else {
        puts "FAIL $name: $errors DRC errors, $found of $expected devices, [join $wrong {; }]"
        incr failed
    }
}

puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    error "mos rows in Magic: $failed failed"
}
