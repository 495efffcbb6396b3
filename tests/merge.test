package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root layout merge_fingers.tcl]
set cases [file join $here cases merge]
source $script

# p12.spice and n4.spice are Magic's extraction of a 12-finger pmosHV and a
# 4-finger nmosHV (1 um fingers, l 0.5 um), drawn by fingers.py and extracted
# by signoff (tests/cases/merge/regen.sh). Every other n4_*.spice is a copy
# of n4.spice edited by hand, as its test says.

proc slurp {path} {
    set f [open $path r]
    try {
        return [read $f]
    } finally {
        close $f
    }
}

proc merge_case {name} {
    lindex [merge_fingers::merge [slurp [file join $::cases $name]] $name] 0
}

# the MOS lines of a netlist as {name nets params}
proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^X\S*\s+(\S+ \S+ \S+ \S+) (sg13_\S+) (.*)$} $line -> nets model rest]} {
            set params {}
            foreach field $rest {
                lassign [split $field =] key value
                dict set params $key $value
            }
            lappend found [list [lindex $line 0] $nets $params]
        }
    }
    return $found
}

# parameter values in SI against the expected ones, within 1e-6
proc check {params expected} {
    set wrong {}
    dict for {key value} $expected {
        set got [lindex [merge_fingers::Number [dict get $params $key] test] 0]
        if {abs($got - $value) > 1e-6 * abs($value)} {
            lappend wrong "$key=[dict get $params $key] (want $value)"
        }
    }
    return $wrong
}

test merge-1.1 {12 fingers of 1 um become w=12u ng=12 with the drawn junctions} -body {
    set found [devices [merge_case p12.spice]]

    # 7 source and 6 drain stripes: outer ones 0.34 um, inner ones 0.38 um
    # wide, perimeters around the whole stripe
    lassign [lindex $found 0] name nets params
    list [llength $found] $nets [check $params {w 12e-6 l 0.5e-6 ng 12
        ad 2.28e-12 as 2.58e-12 pd 16.56e-6 ps 19.16e-6}] [dict get $params pre_layout]
} -result {1 {d g s b} {} 0}

test merge-1.2 {a first finger with source and drain swapped sets the orientation} -body {
    # n4's X0 is written "s g d b", so the merged drain is s, the outer side
    set found [devices [merge_case n4.spice]]
    lassign [lindex $found 0] name nets params
    list [llength $found] $name $nets [check $params {w 4e-6 ng 4
        ad 1.06e-12 as 0.76e-12 pd 8.12e-6 ps 5.52e-6}]
} -result {1 X0 {s g d b} {}}

test merge-1.3 {capacitors, resistors, comments and the subcircuit lines stay} -body {
    set text [merge_case p12.spice]
    set lines [split [slurp [file join $cases p12.spice]] \n]
    set kept {}
    foreach line $lines {
        if {$line ne "" && ![string match X* $line] && [string first $line $text] < 0} {
            lappend kept $line
        }
    }
    list $kept [regexp -all -line {^Cw} $text] [regexp -all -line {^R} $text]
} -result {{} 10 2}

test merge-1.4 {a merged netlist merges to itself} -body {
    set once [merge_case n4.spice]
    set twice [lindex [merge_fingers::merge $once again] 0]
    string equal $once $twice
} -result 1

test merge-1.5 {continuation lines are read as one statement} -body {
    set found [devices [merge_case n4_continued.spice]]
    lassign [lindex $found 0] name nets params
    list [llength $found] [check $params {w 4e-6 ng 4 ad 1.06e-12 as 0.76e-12}]
} -result {1 {}}

test merge-2.1 {a finger of another length stays apart} -body {
    # n4_length.spice: X3 edited to l=0.6u
    set text [merge_case n4_length.spice]
    set found [devices $text]
    lassign [lindex $found 0] name nets params
    list [llength $found] [check $params {w 3e-6 ng 3 ad 0.72e-12 as 0.57e-12}] \
        [regexp -line {^X3 d g s b sg13_hv_nmos .* l=0.6u pre_layout=0$} $text]
} -result {2 {} 1}

test merge-2.2 {a finger on another net stays apart} -body {
    # n4_net.spice: X1's source edited to s2
    set text [merge_case n4_net.spice]
    set found [devices $text]
    lassign [lindex $found 0] name nets params
    list [llength $found] $nets [check $params {w 3e-6 ng 3}] \
        [regexp -line {^X1 d g s2 b sg13_hv_nmos ad=0.19p .*w=1u l=0.5u pre_layout=0$} $text]
} -result {2 {s g d b} {} 1}

test merge-2.3 {the same nets in two subcircuits are not merged across them} -body {
    # n4_twice.spice: n4.spice twice, renamed n4a and n4b
    set found [devices [merge_case n4_twice.spice]]
    list [llength $found] [lmap device $found {dict get [lindex $device 2] ng}]
} -result {2 {4 4}}

test merge-2.4 {dummies tied wholly to one net merge among themselves} -body {
    # n4_dummy.spice: two dummy fingers on b added, their source areas 0 as
    # Magic writes them for a dummy in the core
    set found [devices [merge_case n4_dummy.spice]]
    lassign [lindex $found 1] name nets params
    list [llength $found] $name $nets [check $params {w 2e-6 ng 2 ad 0.53e-12 pd 4.06e-6}] \
        [dict get $params as] [dict get $params ps]
} -result {2 X4 {b b b b} {} 0 0}

test merge-3.1 {a truncated device line fails and names its line} -body {
    merge_case n4_truncated.spice
} -returnCodes error -result {n4_truncated.spice line 5: "ps=" is not a key=value parameter}

test merge-3.2 {a device without a junction area fails} -body {
    merge_case n4_no_as.spice
} -returnCodes error -match glob -result {n4_no_as.spice line 4: sg13_hv_nmos without as: *}

test merge-3.3 {an unexpected kind of line fails} -body {
    merge_case n4_mline.spice
} -returnCodes error -match glob -result {n4_mline.spice line 4: not a comment, .subckt,*M1 d g s b*}

test merge-4.1 {the command writes the merged netlist} -setup {
    set out [makeDirectory merge_out]
} -body {
    set message [exec tclsh $script [file join $cases p12.spice] [file join $out p12.spice]]
    list $message [llength [devices [slurp [file join $out p12.spice]]]]
} -cleanup {
    removeDirectory merge_out
} -match glob -result {{merge_fingers: 12 MOS devices in *, 1 in *} 1}

test merge-4.2 {a missing input fails and leaves no output} -setup {
    set out [makeDirectory merge_out]
    close [open [file join $out stale.spice] w]
} -body {
    set code [catch {exec tclsh $script [file join $cases no_such.spice] [file join $out stale.spice]} message]
    list $code [file exists [file join $out stale.spice]] [string match {*no_such.spice*} $message]
} -cleanup {
    removeDirectory merge_out
} -result {1 0 1}

test merge-4.3 {an empty input fails} -setup {
    set out [makeDirectory merge_out]
} -body {
    exec tclsh $script [file join $cases empty.spice] [file join $out empty.spice]
} -cleanup {
    removeDirectory merge_out
} -returnCodes error -match glob -result {*empty.spice is empty*}

test merge-4.4 {a garbled input fails through the command too} -setup {
    set out [makeDirectory merge_out]
} -body {
    set code [catch {exec tclsh $script [file join $cases n4_truncated.spice] [file join $out n4.spice]} message]
    list $code [file exists [file join $out n4.spice]] [string match {*line 5*} $message]
} -cleanup {
    removeDirectory merge_out
} -result {1 0 1}

cleanupTests
