# ----------------------------------------------------------------------------
# values.tcl  Readers of signoff's values tables and run logs
# ----------------------------------------------------------------------------

namespace eval values {}

# options ARGV DEFAULTS USAGE: the options of a hand check as a dict, with
# the files of every --values under --values. Paths given are taken from the
# caller's folder, and a corner name is kept as it is.
proc values::options {argv defaults usage} {
    set options $defaults
    dict set options --values {}
    if {[llength $argv] % 2 != 0} {
        puts stderr $usage
        exit 2
    }
    foreach {key value} $argv {
        if {$key eq "--values"} {
            dict lappend options --values [file normalize $value]
        } elseif {$key eq "--corner"} {
            dict set options $key $value
        } elseif {[dict exists $defaults $key]} {
            dict set options $key [file normalize $value]
        } else {
            puts stderr "[file tail $::argv0]: unknown option $key"
            puts stderr $usage
            exit 2
        }
    }
    return $options
}

proc values::is_number {text} {
    regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# fields of one CSV line; a quoted field may hold commas and doubled quotes
proc values::split_csv {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields [string map {{""} {"}} $field]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields $field
        } else {
            return -code error "unbalanced quote"
        }
        if {$separator eq ""} {
            return $fields
        }
    }
}

# Where signoff files a row's figure at a corner. A row with at = {vcm =
# [...]} is judged once for each level and filed as "CORNER vcm=LEVEL", so
# the level is taken from the corner's own parameters.
proc values::where {row corner} {
    set spec [limits::row $row]
    if {![dict exists $spec at]} {
        return $corner
    }
    set params [dict get [limits::corner $corner] params]
    set where $corner
    foreach name [dict keys [dict get $spec at]] {
        if {![dict exists $params $name]} {
            error "row $row is held at several $name, and corner $corner sets no $name"
        }
        append where " $name=[dict get $params $name]"
    }
    return $where
}

# records {row where value unit netlist file:line} of signoff's values tables
proc values::load {files} {
    set records {}
    foreach file $files {
        if {![file isfile $file]} {
            error "no values table $file"
        }
        set handle [open $file]
        set lines [split [string trimright [read $handle] \n] \n]
        close $handle
        if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
            error "$file does not start with row,where,value,unit,netlist"
        }
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            if {[catch {split_csv $line} fields] || [llength $fields] != 5} {
                error "$file:$number: cannot read '$line'"
            }
            lappend records [list {*}$fields $file:$number]
        }
    }
    return $records
}

# value and netlist of ROW filed at WHERE, in UNIT
proc values::figure {records row where unit} {
    set found {}
    foreach record $records {
        lassign $record name place value given netlist line
        if {$name ne $row || $place ne $where} {
            continue
        }
        if {[llength $found]} {
            error "$line: $row at $where is given twice"
        }
        if {$given ne $unit} {
            error "$line: $row is in '$given', not $unit"
        }
        if {![is_number $value]} {
            error "$line: $row is not a number: '$value'"
        }
        set found [list [expr {double($value)}] $netlist]
    }
    if {![llength $found]} {
        error "no row $row at $where in the values tables"
    }
    return $found
}

# printed FILE NAME ?LOG?: the one "NAME = number" line of FILE, as
# {ok VALUE} or {fail REASON}. A run log (LOG 1) fails on any error line.
proc values::printed {file name {log 0}} {
    if {![file isfile $file]} {
        return [list fail "no file $file"]
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle

    set found {}
    foreach text $lines {
        set line [regexp -all -inline {\S+} $text]
        # The title line of a deck can hold any word.
        if {$log && [string match -nocase *error* $text] && ![string match "Circuit: *" $text]} {
            return [list fail "ngspice error in $file: [string trim $text]"]
        }
        if {[lindex $line 0] eq $name && [lindex $line 1] eq "="} {
            lappend found $line
            set shown [string trim $text]
        }
    }
    if {[llength $found] == 0} {
        return [list fail "no line '$name = number' in $file"]
    }
    if {[llength $found] > 1} {
        return [list fail "$name printed [llength $found] times in $file"]
    }
    set line [lindex $found 0]
    if {[llength $line] != 3 || ![is_number [lindex $line 2]]} {
        return [list fail "garbled line '$shown' in $file"]
    }
    set value [expr {double([lindex $line 2])}]
    if {abs($value) == Inf} {
        return [list fail "$name out of range in $file"]
    }
    return [list ok $value]
}
