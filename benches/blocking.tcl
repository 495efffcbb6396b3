source [file join [file dirname [info script]] blocker.tcl]

namespace eval blocking {
    variable levels {100 150 200 300 400 500}
    variable loss 1.0
}

proc blocking::Check {levels changes loss} {
    foreach name {levels changes} {
        if {[catch {llength [set $name]} count]} {
            error "blocking: $name is not a list"
        }
        if {$count == 0} {
            error "blocking: no $name"
        }
        foreach value [set $name] {
            blocker::Number $value "one of the $name"
        }
    }
    if {[llength $levels] != [llength $changes]} {
        error "blocking: [llength $levels] levels against [llength $changes] changes"
    }
    set previous 0.0
    foreach level $levels {
        if {!($level > $previous)} {
            error "blocking: levels must be positive and rising, $level follows $previous"
        }
        set previous $level
    }
    blocker::Number $loss loss
    if {!($loss > 0.0)} {
        error "blocking: the loss must be positive, not $loss dB"
    }
}

# lowest blocker level at which the carrier gain has dropped by loss dB
# the change runs from the reference (0 mV, 0 dB) and is interpolated against
# level squared, which is exact while the third-order term dominates
proc blocking::onset {levels changes loss} {
    Check $levels $changes $loss
    set lower 0.0
    set before 0.0
    foreach level $levels change $changes {
        if {$change <= -$loss} {
            set t [expr {(-$loss - $before) / ($change - $before)}]
            return [expr {sqrt($lower ** 2 + $t * ($level ** 2 - $lower ** 2))}]
        }
        set lower $level
        set before $change
    }
    lassign [deepest $levels $changes] level change
    return -code error -errorcode {BLOCKING NOTREACHED} \
        [format "blocking: the carrier loses at most %.3f dB (at %g) up to %g, not %g dB" \
            [expr {-$change}] $level [lindex $levels end] $loss]
}

# largest drop of the carrier gain as {level change}, the lower level on a tie
proc blocking::deepest {levels changes} {
    Check $levels $changes 1.0
    set found {}
    foreach level $levels change $changes {
        if {$found eq {} || $change < [lindex $found 1]} {
            set found [list $level $change]
        }
    }
    return $found
}

proc blocking::main {} {
    variable levels
    variable loss
    namespace upvar ::blocker carrier carrier amplitude amplitude blockers blockers

    lassign [dict get [testbench::tuned [list $carrier]] $carrier] itune
    testbench::figure itune_3m5_ua [expr {$itune * 1e6}]
    testbench::core_figure
    set drive [list $amplitude $carrier]

    # carrier alone
    set reference [blocker::measure reference $itune $drive]
    set gain [blocker::gain $reference $amplitude]
    testbench::figure gain_3m5_db $gain
    set megahertz [lmap frequency [dict values $blockers] {format %.1f [expr {$frequency / 1e6}]}]
    set notes [list \
        [format "change of the gain (dB, negative when compressed) and phase (degrees) of a %g mV peak differential %g MHz carrier under one blocker at %s or %s MHz, %s, %s" \
            [expr {$amplitude * 1e3}] [expr {$carrier / 1e6}] {*}$megahertz [testbench::core_label] $::env(SIGNOFF_CORNER)] \
        [format "reference gain %+.3f dB at the carrier, itune %.3f uA" $gain [expr {$itune * 1e6}]]]

    # carrier with one blocker
    set changes {}
    set phases {}
    dict for {name frequency} $blockers {
        foreach level $levels {
            set tones [concat $drive [expr {$level * 1e-3}] $frequency]
            lassign [blocker::change $reference [blocker::measure ${name}_$level $itune $tones]] change phase
            testbench::figure desense_${name}_${level}mv_db $change
            testbench::figure phase_${name}_${level}mv_deg $phase
            dict lappend changes $name $change
            dict lappend phases $name $phase
        }
    }

    # 1 dB point of each blocker
    foreach name [dict keys $blockers] megahertz $megahertz {
        try {
            set onset [onset $levels [dict get $changes $name] $loss]
            testbench::figure desense_1db_${name}_mv $onset
            lappend notes [format "1 dB desense with the %s MHz blocker at %.1f mV peak" $megahertz $onset]
        } trap {BLOCKING NOTREACHED} {} {
            lassign [deepest $levels [dict get $changes $name]] level change
            testbench::figure desense_max_${name}_db $change
            lappend notes [format "1 dB desense is not reached up to %g mV with the %s MHz blocker, the largest desense is %.3f dB at %g mV" \
                [lindex $levels end] $megahertz $change $level]
        }
    }

    # record table
    foreach note $notes {
        puts "# $note"
    }
    set columns {level_mv}
    foreach name [dict keys $blockers] {
        lappend columns desense_${name}_db phase_${name}_deg
    }
    set rows {}
    set index 0
    foreach level $levels {
        set row [list $level]
        foreach name [dict keys $blockers] {
            lappend row [lindex [dict get $changes $name] $index] [lindex [dict get $phases $name] $index]
        }
        lappend rows $row
        incr index
    }
    testbench::table blocking.txt $notes $columns $rows
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    blocking::main
}
