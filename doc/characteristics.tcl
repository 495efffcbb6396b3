namespace eval characteristics {}

proc characteristics::Read {path} {
    if {![file readable $path]} {
        error "characteristics: cannot read \"$path\""
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# rows of limits and configuration files in file order, each a dict of
# name about figure min max unit stretch and corners
proc characteristics::limits {paths} {
    set rows {}
    foreach path $paths {
        lappend rows {*}[Rows $path]
    }
    return $rows
}

proc characteristics::Rows {path} {
    set rows {}
    set row {}
    foreach line [split [Read $path] \n] {
        set line [string trim $line]
        if {$line eq "\[\[spec\]\]" || [string match {\[*} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
            if {$line eq "\[\[spec\]\]"} {
                set row [dict create stretch 0 unit "" corners {}]
            }
            continue
        }
        if {![dict size $row] || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        switch -- $key {
            name - about - unit - figure {
                if {![regexp {^"(.*)"$} $value -> text]} {
                    error "characteristics: $key is not a string in \"$line\""
                }
                dict set row $key $text
            }
            min - max {
                if {![string is double -strict $value]} {
                    error "characteristics: $key is not a number in \"$line\""
                }
                dict set row $key $value
            }
            stretch {
                dict set row stretch [expr {$value eq "true"}]
            }
            corners {
                if {![regexp {^\[(.*)\]$} $value -> inside]} {
                    error "characteristics: corners is not a list in \"$line\""
                }
                dict set row corners [regexp -all -inline {[^\s",]+} $inside]
            }
        }
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    foreach row $rows {
        foreach key {name about figure} {
            if {![dict exists $row $key]} {
                error "characteristics: a row of \"$path\" has no $key"
            }
        }
    }
    return $rows
}

# values of a sign-off run, a dict of row to a list of {where value}
proc characteristics::values {path} {
    set lines [split [string trim [Read $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "characteristics: \"$path\" does not start with the header of a values table"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "characteristics: \"$line\" does not hold five fields"
        }
        lassign $fields row where value
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            error "characteristics: value \"$value\" of $row at $where is not a number"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

proc characteristics::Number {value} {
    set magnitude [expr {abs($value)}]
    set text [format [expr {$magnitude >= 100 ? "%.0f" : $magnitude >= 10 ? "%.1f" : "%.2f"}] $value]
    return [string map {- −} $text]
}

proc characteristics::Limit {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[Number [dict get $row min]] to [Number [dict get $row max]]"
    } elseif {[dict exists $row min]} {
        return "≥ [Number [dict get $row min]]"
    } elseif {[dict exists $row max]} {
        return "≤ [Number [dict get $row max]]"
    }
    return "none"
}

# a row whose figure is BENCH.core_extracted says which netlist that bench ran
proc characteristics::Netlists {limits values} {
    set netlists {}
    foreach row $limits {
        if {![regexp {^(\w+)\.core_extracted$} [dict get $row figure] -> bench]} {
            continue
        }
        set name [dict get $row name]
        if {![dict exists $values $name]} {
            error "characteristics: the values hold no $name, so the netlist of bench $bench is unknown"
        }
        set flags [lsort -unique [lmap entry [dict get $values $name] {expr {[lindex $entry 1] == 1.0}}]]
        if {[llength $flags] != 1} {
            error "characteristics: bench $bench ran the extracted core at some corners and the schematic at others"
        }
        dict set netlists $bench [expr {$flags ? "transistors, extracted core" : "transistors, schematic"}]
    }
    return $netlists
}

# (loop transistors) marks a bench of the tuning loop's blocks alone, with no filter and so no core
proc characteristics::Source {row netlists} {
    set about [dict get $row about]
    if {![regexp {^(.*) \((transistors|loop transistors|model|layout)\)$} $about -> about kind]} {
        error "characteristics: \"$about\" does not end with (transistors), (loop transistors), (model) or (layout)"
    }
    if {$kind eq "loop transistors"} {
        return [list $about "transistors, loop blocks only"]
    }
    if {$kind ne "transistors"} {
        return [list $about $kind]
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $netlists $bench]} {
        error "characteristics: no row says which netlist bench $bench ran"
    }
    return [list $about [dict get $netlists $bench]]
}

# one table line a row: least, typical (tt) and greatest over the corners or the
# samples, or only the value at the corners a row is judged at
proc characteristics::table {limits values} {
    set netlists [Netlists $limits $values]
    set lines [list \
        "| Parameter | Min | Typ | Max | Limit | Unit | From |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $limits {
        if {[string match *.core_extracted [dict get $row figure]]} {
            continue
        }
        lassign [Source $row $netlists] about source
        if {[dict get $row stretch]} {
            append about " (stretch)"
        }
        set name [dict get $row name]
        set unit [dict get $row unit]
        if {![dict exists $values $name]} {
            lappend lines "| $about | not measured | | | [Limit $row] | $unit | $source |"
            continue
        }
        set entries [dict get $values $name]
        set corners [dict get $row corners]
        if {[llength $corners] == 1} {
            set found [lsearch -inline -index 0 $entries [lindex $corners 0]]
            if {$found eq {}} {
                error "characteristics: $name has no value at [lindex $corners 0]"
            }
            lappend lines [format "| %s, %s only | | %s | | %s | %s | %s |" $about [lindex $corners 0] \
                [Number [lindex $found 1]] [Limit $row] $unit $source]
            continue
        }
        set numbers [lmap entry $entries {lindex $entry 1}]
        set typical ""
        foreach entry $entries {
            if {[lindex $entry 0] eq "tt"} {
                set typical [Number [lindex $entry 1]]
            }
        }
        if {[string match "*sample*" [lindex $entries 0 0]]} {
            set typical "[llength $numbers] samples"
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $about \
            [Number [tcl::mathfunc::min {*}$numbers]] $typical [Number [tcl::mathfunc::max {*}$numbers]] \
            [Limit $row] $unit $source]
    }
    return [join $lines \n]
}

# the datasheet from its source with the table in place of its marker line
proc characteristics::fill {source limits values} {
    set table [table [limits $limits] [values $values]]
    set lines {}
    set found 0
    foreach line [split [Read $source] \n] {
        if {$line eq "@characteristics@"} {
            lappend lines $table
            incr found
        } else {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error "characteristics: \"$source\" holds the marker @characteristics@ $found times, not once"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh doc/characteristics.tcl SOURCE VALUES OUTPUT LIMITS..."
        exit 2
    }
    set limits [lassign $argv source values output]
    if {[catch {characteristics::fill $source $limits $values} text]} {
        puts stderr $text
        exit 1
    }
    set f [open $output w]
    puts -nonewline $f $text
    close $f
}
