source [file join [file dirname [info script]] testbench.tcl]

namespace eval blocking {
    variable carrier 3.5e6
    variable amplitude 0.05
    variable blockers {low 1.75e6 high 7.0e6}
    variable levels {100 150 200 300 400 500}
    variable loss 1.0

    # 8 us after 10 us of settling, whole cycles of 1.75, 3.5 and 7.0 MHz
    variable step 2e-9
    variable settle 10e-6
    variable record 8e-6
    variable drift 0.01
}

# carrier amplitude over a record whose two halves agree within drift dB
proc blocking::carrier {samples step frequency drift} {
    if {[catch {llength $samples} count]} {
        error "blocking: the record is not a list"
    }
    if {$count % 2} {
        error "blocking: a record of $count samples has no two equal halves"
    }
    set half [expr {$count / 2}]
    set first [meas::tone [lrange $samples 0 $half-1] $step $frequency]
    set second [meas::tone [lrange $samples $half end] $step $frequency]
    if {$first == 0.0} {
        error "blocking: no carrier at $frequency Hz in the first half of the record"
    }
    set moved [meas::db [expr {$second / $first}]]
    if {abs($moved) > $drift} {
        error [format "blocking: the carrier moves %.4f dB between the halves of the record, more than %g dB, so the filter has not settled" $moved $drift]
    }
    return [meas::tone $samples $step $frequency]
}

proc blocking::Number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "blocking: $what \"$value\" is not a number"
    }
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
            Number $value "one of the $name"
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
    Number $loss loss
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

proc blocking::tone {amplitude frequency {phase sin}} {
    return "$amplitude*${phase}(2*pi*$frequency*time)"
}

# carrier at the output, from power-up, over the settled record
proc blocking::measure {tag itune signal} {
    variable carrier
    variable step
    variable settle
    variable record
    variable drift
    set table [testbench::transient $tag $itune "v = $signal" [expr {$settle + $record}] $step {v(outp) v(outn)}]
    set count [expr {round($record / $step)}]
    set output [testbench::tail [testbench::differential $table] $count]
    return [carrier $output $step $carrier $drift]
}

proc blocking::main {} {
    variable carrier
    variable amplitude
    variable blockers
    variable levels
    variable loss

    lassign [dict get [testbench::tuned [list $carrier]] $carrier] itune result
    testbench::figure itune_3m5_ua [expr {$itune * 1e6}]
    set drive [tone $amplitude $carrier]

    # carrier alone
    set reference [measure ref $itune $drive]
    set gain [meas::db [expr {$reference / $amplitude}]]
    testbench::figure gain_3m5_db $gain
    set notes [list [format "reference gain %+.3f dB at the carrier, itune %.3f uA" $gain [expr {$itune * 1e6}]]]

    # carrier with one blocker
    set changes {}
    dict for {name frequency} $blockers {
        foreach level $levels {
            set signal "$drive + [tone [expr {$level * 1e-3}] $frequency]"
            set change [meas::db [expr {[measure ${name}_$level $itune $signal] / $reference}]]
            testbench::figure desense_${name}_${level}mv_db $change
            dict lappend changes $name $change
        }
    }

    # 1 dB point of each blocker
    dict for {name frequency} $blockers {
        set megahertz [format %.2f [expr {$frequency / 1e6}]]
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

    # phase of each blocker against the carrier at the top level
    # both blockers are harmonics of the carrier, so products of higher order land on it coherently
    set top [lindex $levels end]
    dict for {name frequency} $blockers {
        set signal "$drive + [tone [expr {$top * 1e-3}] $frequency cos]"
        set change [meas::db [expr {[measure ${name}_${top}_cos $itune $signal] / $reference}]]
        set shift [expr {$change - [lindex [dict get $changes $name] end]}]
        testbench::figure phase_${name}_db $shift
        lappend notes [format "a %s MHz blocker in cosine phase at %g mV changes the desense by %+.3f dB" \
            [format %.2f [expr {$frequency / 1e6}]] $top $shift]
    }

    # record table
    set lines {}
    foreach note $notes {
        puts "# $note"
        lappend lines "# $note"
    }
    lappend lines "level_mv [join [lmap name [dict keys $blockers] {string cat desense_ $name _db}]]"
    set index 0
    foreach level $levels {
        set row [list $level]
        foreach name [dict keys $blockers] {
            lappend row [format %.4f [lindex [dict get $changes $name] $index]]
        }
        lappend lines [join $row " "]
        incr index
    }
    set f [open [file join $::env(SIGNOFF_DIR) blocking.txt] w]
    puts $f [join $lines \n]
    close $f
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    blocking::main
}
