#!/usr/bin/env tclsh
# usage: tclsh layout/merge_fingers.tcl IN OUT
package require Tcl 8.6

namespace eval merge_fingers {
    variable mos {^sg13_(hv|lv)_(n|p)mos$}
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    variable summed {w as ad ps pd}
}

proc merge_fingers::Fail {where msg} {
    return -code error -level 2 -errorcode {MERGE_FINGERS} "$where: $msg"
}

# spice number and its suffix
proc merge_fingers::Number {text where} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} \
            $text -> mantissa suffix]} {
        Fail $where "\"$text\" is not a number"
    }
    set suffix [string tolower $suffix]
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales $suffix]}]
    return [list [expr {double($mantissa) * $scale}] $suffix]
}

proc merge_fingers::Format {value suffix} {
    variable scales
    if {$suffix eq ""} {
        return [format %.7g $value]
    }
    return [format %.7g [expr {$value / [dict get $scales $suffix]}]]$suffix
}

# physical lines joined with their continuations
proc merge_fingers::Statements {text source} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                Fail "$source line $number" "continuation with nothing to continue: \"$line\""
            }
            lassign [lindex $statements end] first joined raw
            lset statements end [list $first "$joined [string range $line 1 end]" "$raw\n$line"]
            continue
        }
        lappend statements [list $number $line $line]
    }
    return $statements
}

# one mos instance as a dict, or {} for any other statement
proc merge_fingers::Parse {joined where} {
    variable mos
    set trimmed [string trim $joined]
    if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
        return {}
    }
    set fields [regexp -all -inline {\S+} $trimmed]
    set head [string tolower [lindex $fields 0]]
    switch -regexp -- $head {
        {^\.(subckt|ends|end)$} {
            return {}
        }
        {^[cr]} {
            Positionals $fields 4 4 $where
            Number [lindex $fields 3] "$where, value"
            return {}
        }
        {^x} {}
        default {
            Fail $where "not a comment, .subckt, .ends, .end, X, C or R line: \"$trimmed\""
        }
    }

    set positionals [Positionals $fields 3 {} $where]
    set model [lindex $positionals end]
    if {![regexp $mos $model]} {
        return {}
    }
    if {[llength $positionals] != 6} {
        Fail $where "a $model needs four nets (d g s b): \"$trimmed\""
    }
    lassign $positionals name drain gate source bulk
    set params {}
    foreach field [lrange $fields 6 end] {
        set key [string tolower [lindex [split $field =] 0]]
        if {[dict exists $params $key]} {
            Fail $where "parameter $key given twice: \"$trimmed\""
        }
        dict set params $key [string range $field [string first = $field]+1 end]
    }
    foreach key {w l as ad ps pd} {
        if {![dict exists $params $key]} {
            Fail $where "$model without $key: \"$trimmed\""
        }
    }
    set values {}
    dict for {key text} $params {
        if {$key in {w l as ad ps pd ng}} {
            dict set values $key [Number $text "$where, $key"]
        }
    }
    set ng 1
    if {[dict exists $values ng]} {
        set ng [lindex [dict get $values ng] 0]
        if {$ng != round($ng) || $ng < 1} {
            Fail $where "ng=[dict get $params ng] is not a whole number of fingers"
        }
    }
    return [dict create name $name model $model drain $drain gate $gate \
        source $source bulk $bulk params $params values $values ng [expr {int($ng)}]]
}

# name, nets and model in front of key=value fields
proc merge_fingers::Positionals {fields min max where} {
    set positionals {}
    set seen 0
    foreach field $fields {
        if {[string first = $field] < 0} {
            if {$seen} {
                Fail $where "field \"$field\" after the parameters"
            }
            lappend positionals $field
        } elseif {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $field]} {
            Fail $where "\"$field\" is not a key=value parameter"
        } else {
            set seen 1
        }
    }
    if {[llength $positionals] < $min || ($max ne "" && [llength $positionals] > $max)} {
        Fail $where "[llength $positionals] fields before the parameters: \"[join $fields]\""
    }
    return $positionals
}

# fingers that sit in parallel share a key; source and drain in either order
proc merge_fingers::Key {device} {
    set others {}
    dict for {key text} [dict get $device params] {
        if {$key ni {w as ad ps pd ng l}} {
            lappend others $key=$text
        }
    }
    set terminals [lsort [list [dict get $device drain] [dict get $device source]]]
    set length [format %.6g [lindex [dict get $device values l] 0]]
    return [list [dict get $device model] $length [dict get $device gate] \
        [dict get $device bulk] $terminals [lsort $others]]
}

proc merge_fingers::Combine {members} {
    variable summed
    set first [lindex $members 0]
    set drain [dict get $first drain]
    foreach key $summed {
        set total($key) 0.0
    }
    set fingers 0
    foreach device $members {
        set values [dict get $device values]
        set swap [expr {[dict get $device drain] ne $drain}]
        foreach key $summed {
            set from $key
            if {$swap} {
                set from [dict get {w w as ad ad as ps pd pd ps} $key]
            }
            set total($key) [expr {$total($key) + [lindex [dict get $values $from] 0]}]
        }
        incr fingers [dict get $device ng]
    }

    set fields [list [dict get $first name] $drain [dict get $first gate] \
        [dict get $first source] [dict get $first bulk] [dict get $first model]]
    set values [dict get $first values]
    set params [dict get $first params]
    if {![dict exists $params ng]} {
        set ordered {}
        dict for {key text} $params {
            dict set ordered $key $text
            if {$key eq "l"} {
                dict set ordered ng {}
            }
        }
        set params $ordered
    }
    dict for {key text} $params {
        if {$key in $summed} {
            set text [Format $total($key) [lindex [dict get $values $key] 1]]
        } elseif {$key eq "ng"} {
            set text $fingers
        }
        lappend fields $key=$text
    }
    return [join $fields]
}

# merged netlist text, and the device counts before and after
proc merge_fingers::merge {text {source input}} {
    set statements [Statements $text $source]
    set devices {}
    set groups {}
    set scope 0
    set index 0
    foreach statement $statements {
        lassign $statement number joined
        set device [Parse $joined "$source line $number"]
        if {[regexp -nocase {^\s*\.(subckt|ends)\M} $joined]} {
            incr scope
        }
        if {$device ne {}} {
            set key [list $scope {*}[Key $device]]
            dict lappend groups $key $index
            dict set devices $index $device
        }
        incr index
    }

    set placed {}
    set skipped {}
    dict for {key members} $groups {
        set first [lindex $members 0]
        if {[llength $members] > 1} {
            set list {}
            foreach member $members {
                lappend list [dict get $devices $member]
            }
            dict set placed $first [Combine $list]
        }
        foreach member [lrange $members 1 end] {
            dict set skipped $member 1
        }
    }

    set out {}
    set index 0
    foreach statement $statements {
        if {[dict exists $placed $index]} {
            lappend out [dict get $placed $index]
        } elseif {![dict exists $skipped $index]} {
            lappend out [lindex $statement 2]
        }
        incr index
    }
    return [list [join $out \n] [dict size $devices] [dict size $groups]]
}

proc merge_fingers::main {argv} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl IN OUT"
        return 2
    }
    lassign $argv in out
    if {[file normalize $in] eq [file normalize $out]} {
        puts stderr "merge_fingers: IN and OUT are the same file"
        return 2
    }

    # a stale merged netlist must not outlive a failed merge
    file delete -force $out
    try {
        set f [open $in r]
        try {
            set text [read $f]
        } finally {
            close $f
        }
        if {[string trim $text] eq ""} {
            error "$in is empty"
        }
        lassign [merge $text $in] merged before after
        if {$before == 0} {
            error "$in holds no MOS device"
        }
        set lines [split [string trimright $merged \n] \n]
        set note "* parallel fingers merged by layout/merge_fingers.tcl"
        set f [open $out.tmp w]
        try {
            puts $f [join [linsert $lines 1 $note] \n]
        } finally {
            close $f
        }
        file rename -force $out.tmp $out
    } on error msg {
        file delete -force $out.tmp
        puts stderr "merge_fingers: $msg"
        return 1
    }
    puts "merge_fingers: $before MOS devices in $in, $after in $out"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [merge_fingers::main $argv]
}
