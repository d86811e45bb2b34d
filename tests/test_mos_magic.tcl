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

# Pairs and mirrors: fingers of each device by its gate and drain nets,
# each of the requested W and L. Shorted dummies are counted apart.
proc device_fingers {name w l} {
    set spice [read [open $name.spice]]
    set count [dict create]
    set wrong {}
    foreach line [split $spice \n] {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet_g5v0d10v5} $line -> drain gate source]} continue
        if {![regexp -nocase {\mw=([0-9.e+-]+)} $line -> ew] || ![regexp -nocase {\ml=([0-9.e+-]+)} $line -> el]} {
            lappend wrong "unread device line: $line"
            continue
        }
        if {abs($ew - $w) > 1e-6 || abs($el - $l) > 1e-6} { lappend wrong "w=$ew l=$el" }
        set ends [lsort [list $drain $source]]
        dict incr count "$gate [join $ends /]"
    }
    return [list $count $wrong]
}

set matched {
    pair_n   {aartil::pair pair_n -type nfet -w 7.5 -l 1 -units 4 -fingers 1 -rows 2
              -gates {inn inp} -drains {n1 n2} -source tail}
             {{inn n1/tail} 4 {inp n2/tail} 4 {tail tail/tail} 4}
             7.5 1
    pair_p4  {aartil::pair pair_p4 -type pfet -w 1 -l 0.5 -units 8 -fingers 1 -rows 4
              -gates {ga gb} -drains {da db} -source s}
             {{ga da/s} 8 {gb db/s} 8 {s s/s} 8}
             1 0.5
    mirror_p {aartil::mirror mirror_p -type pfet -w 4 -l 2 -fingers 2 -units {M3 3 M5 4 M4 3 M6 4}
              -devices {M3 {gate n1 drain n1} M5 {gate n1 drain n5} M4 {gate n2 drain n2} M6 {gate n2 drain out}}
              -source vdd}
             {{n1 n1/vdd} 6 {n1 n5/vdd} 8 {n2 n2/vdd} 6 {n2 out/vdd} 8 {vdd vdd/vdd} 4}
             4 2
    mirror_n {aartil::mirror mirror_n -type nfet -w 2 -l 2 -fingers 2 -units {M9 1 M10 6}
              -devices {M9 {gate ibias drain ibias} M10 {gate ibias drain tail}} -source vss}
             {{ibias ibias/vss} 2 {ibias tail/vss} 12 {vss vss/vss} 2}
             2 2
}
foreach {name command expected w l} $matched {
    {*}$command
    save $name
    extract all
    ext2spice lvs
    ext2spice
    lassign [device_fingers $name $w $l] count wrong
    set found 0
    foreach {key want} $expected {
        set got [expr {[dict exists $count $key] ? [dict get $count $key] : 0}]
        if {$got != $want} { lappend wrong "$key: $got fingers, not $want" }
        incr found $got
    }
    set total [tcl::mathop::+ {*}[dict values $count]]
    if {$total != $found} { lappend wrong "[expr {$total - $found}] fingers of other nets: $count" }
    dict set results $name [list $found $total $wrong]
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
