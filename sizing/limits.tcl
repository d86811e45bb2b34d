# ----------------------------------------------------------------------------
# limits.tcl  Corners and rows of a specification limits file
# ----------------------------------------------------------------------------
# Reads the subset of TOML that signoff/ota.limits.toml is written in:
# key = value lines, [[corner]] and [[spec]] tables, strings, numbers,
# booleans, one-line arrays and one-line inline tables, which may nest.
# Anything else stops with the file and line named, because a row read wrongly
# would size the design to a limit that is not the specification's.

namespace eval limits {
    variable corners {}
    variable specs {}
}

# Splits at the commas that no bracket, brace or string encloses, so that an
# inline table may hold an array (at = {vcm = [1.3, 1.65, 2.3]}).
proc limits::split_top {text where} {
    set items {}
    set current ""
    set depth 0
    set quoted 0
    foreach character [split $text ""] {
        if {$quoted} {
            if {$character eq "\""} { set quoted 0 }
        } elseif {$character eq "\""} {
            set quoted 1
        } elseif {$character in {[ \{}} {
            incr depth
        } elseif {$character in {] \}}} {
            incr depth -1
            if {$depth < 0} {
                error "$where: unbalanced '$character' in '$text'"
            }
        } elseif {$character eq "," && $depth == 0} {
            lappend items $current
            set current ""
            continue
        }
        append current $character
    }
    if {$depth != 0 || $quoted} {
        error "$where: unclosed bracket, brace or string in '$text'"
    }
    lappend items $current
    return $items
}

proc limits::value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return $text
    }
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split_top $inner $where] {
            if {[string trim $item] eq ""} { continue }
            lappend items [value $item $where]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        foreach pair [split_top $inner $where] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$} $pair -> key item]} {
                error "$where: cannot read '$pair' in an inline table"
            }
            dict set table $key [value $item $where]
        }
        return $table
    }
    error "$where: cannot read the value '$text'"
}

proc limits::load {path} {
    variable corners
    variable specs
    if {![file isfile $path]} {
        error "limits: no limits file at $path"
    }
    set corners {}
    set specs {}
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set section top
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set text [string trim [regsub {\s+#.*$|^#.*$} $line ""]]
        if {$text eq ""} { continue }
        if {[regexp {^\[\[(corner|spec)\]\]$} $text -> kind]} {
            finish $section $current
            set section $kind
            set current {}
            continue
        }
        if {[regexp {^\[} $text]} {
            error "$where: table '$text' is not read by the sizing"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $text -> key item]} {
            error "$where: cannot read '$text'"
        }
        if {[dict exists $current $key]} {
            error "$where: $key is given twice"
        }
        dict set current $key [value $item $where]
    }
    finish $section $current

    if {[llength $corners] == 0} {
        error "limits: $path holds no corner"
    }
    if {[llength $specs] == 0} {
        error "limits: $path holds no row"
    }
}

proc limits::finish {section table} {
    variable corners
    variable specs
    switch -- $section {
        top {}
        corner {
            foreach key {name process vdd temp params} {
                if {![dict exists $table $key]} {
                    error "limits: a corner has no $key"
                }
            }
            lappend corners $table
        }
        spec {
            foreach key {name figure} {
                if {![dict exists $table $key]} {
                    error "limits: a row has no $key"
                }
            }
            lappend specs $table
        }
    }
}

proc limits::corner {name} {
    variable corners
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "limits: no corner named $name"
}

proc limits::names {} {
    variable corners
    return [lmap corner $corners {dict get $corner name}]
}

# The corners at which a row is judged: its own list, or every corner.
proc limits::row_corners {name} {
    set spec [row $name]
    if {[dict exists $spec corners]} {
        return [dict get $spec corners]
    }
    return [names]
}

# The input levels at which a row is held, from its at table, or an empty
# list for a row held at each corner's own vcm. Only vcm is read, as the
# sizing varies nothing else; any other key of at stops.
proc limits::row_levels {name} {
    set spec [row $name]
    if {![dict exists $spec at]} {
        return {}
    }
    set at [dict get $spec at]
    foreach key [dict keys $at] {
        if {$key ne "vcm"} {
            error "limits: row $name is held at $key, which the sizing does not vary"
        }
    }
    set levels [dict get $at vcm]
    if {[llength $levels] == 0} {
        error "limits: row $name is held at no vcm"
    }
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "limits: row $name is held at vcm '$level', not a number"
        }
    }
    return $levels
}

proc limits::row {name} {
    variable specs
    foreach spec $specs {
        if {[dict get $spec name] eq $name} {
            return $spec
        }
    }
    error "limits: no row named $name"
}

# The bound of a row, and whether it is a min or a max.
proc limits::bound {name} {
    set spec [row $name]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        error "limits: row $name has both a min and a max"
    }
    foreach side {min max} {
        if {[dict exists $spec $side]} {
            return [list $side [dict get $spec $side]]
        }
    }
    error "limits: row $name has no bound"
}
