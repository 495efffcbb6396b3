source [file join [file dirname [info script]] testbench.tcl]

namespace eval blocker {
    variable carrier 3.5e6
    variable amplitude 0.05
    variable blockers {low 1.8e6 high 6.9e6}
    variable level 0.3
    variable pair {5.3e6 7.1e6}
    variable pair_level 0.1

    # two 10 us windows 2 us (7 carrier cycles) apart after 14 us of settling,
    # since the attenuators' gates settle slowest at ss_cold
    # every tone is a multiple of 100 kHz and fits a window in whole cycles
    # 5 ns moved no change by more than 0.001 dB or 0.01 degrees against 2 ns at tt
    variable step 5e-9
    variable settle 14e-6
    variable window 10e-6
    variable shift 2e-6
    variable drift_db 0.01
    variable drift_deg 0.1
}

proc blocker::Number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "blocker: $what \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

proc blocker::Phasor {value what} {
    if {[catch {llength $value} count] || $count != 2} {
        error "blocker: the $what \"$value\" is not a phasor {real imaginary}"
    }
    return [lmap part $value {Number $part "$what part"}]
}

proc blocker::Whole {cycles} {
    return [expr {abs($cycles - round($cycles)) <= 1e-6 * max(1.0, abs($cycles))}]
}

# gain (dB) and phase (degrees) of a phasor against a reference
proc blocker::change {reference phasor} {
    lassign [Phasor $reference reference] x0 y0
    lassign [Phasor $phasor phasor] x1 y1
    if {$x0 == 0.0 && $y0 == 0.0} {
        error "blocker: the reference phasor is zero, no change can be taken against it"
    }
    set gain [meas::db [expr {hypot($x1, $y1) / hypot($x0, $y0)}]]
    set phase [meas::wrap [expr {(atan2($y1, $x1) - atan2($y0, $x0)) * 180.0 / $meas::pi}]]
    return [list $gain $phase]
}

proc blocker::Amplitude {amplitude} {
    set amplitude [Number $amplitude amplitude]
    if {!($amplitude > 0.0)} {
        error "blocker: the input amplitude must be positive, not $amplitude"
    }
    return $amplitude
}

# gain (dB) of a tone at the output against its peak amplitude at the input
proc blocker::gain {phasor amplitude} {
    lassign [Phasor $phasor phasor] x y
    return [meas::db [expr {hypot($x, $y) / [Amplitude $amplitude]}]]
}

# a tone at the output referred to the input through the carrier's own gain
proc blocker::referred {phasor reference amplitude} {
    lassign [Phasor $phasor phasor] x1 y1
    lassign [Phasor $reference reference] x0 y0
    set amplitude [Amplitude $amplitude]
    if {$x0 == 0.0 && $y0 == 0.0} {
        error "blocker: the reference phasor is zero, nothing can be referred to the input"
    }
    return [expr {hypot($x1, $y1) * $amplitude / hypot($x0, $y0)}]
}

# phasor of one tone over the last window of a record
# the same tone over the window one shift earlier must agree within the drift,
# and tones lists every frequency driven, each of which must fit the windows
proc blocker::phasor {times samples step frequency tones} {
    variable settle
    variable window
    variable shift
    variable drift_db
    variable drift_deg

    foreach tone [concat $frequency $tones] {
        set tone [Number $tone frequency]
        if {![Whole [expr {$tone * $window}]]} {
            error [format "blocker: a window of %g s holds %.4g cycles of %g Hz, not a whole number" \
                $window [expr {$tone * $window}] $tone]
        }
    }
    if {![Whole [expr {$frequency * $shift}]]} {
        error [format "blocker: the windows are %.4g cycles of %g Hz apart, not a whole number" \
            [expr {$frequency * $shift}] $frequency]
    }

    set count [expr {round($window / $step)}]
    set phasors {}
    foreach start [list $settle [expr {$settle + $shift}]] {
        set end [expr {$start + $window}]
        set kept [meas::window $times $samples $start $end]
        if {[llength $kept] != $count} {
            error [format "blocker: the record holds %d samples from %g to %g s, not %d at a step of %g s" \
                [llength $kept] $start $end $count $step]
        }
        lappend phasors [meas::phasor $kept $step $frequency]
    }

    lassign $phasors early late
    if {[lindex $early 0] == 0.0 && [lindex $early 1] == 0.0} {
        error "blocker: no tone at $frequency Hz in the window from $settle s"
    }
    lassign [change $early $late] gain phase
    if {abs($gain) > $drift_db || abs($phase) > $drift_deg} {
        error [format "blocker: the %g Hz tone moves %.4f dB and %.3f degrees over %g s, more than %g dB or %g degrees, so the filter has not settled" \
            $frequency $gain $phase $shift $drift_db $drift_deg]
    }
    return $late
}

# differential drive of tones given as amplitude and frequency
proc blocker::signal {tones} {
    set terms {}
    foreach {amplitude frequency} $tones {
        lappend terms "$amplitude*sin(2*pi*$frequency*time)"
    }
    return "v = [join $terms { + }]"
}

# carrier phasor at the output, from power-up
proc blocker::measure {tag itune tones} {
    variable carrier
    variable step
    variable settle
    variable window
    variable shift
    set stop [expr {$settle + $shift + $window}]
    set table [testbench::transient $tag $itune [signal $tones] $stop $step {v(outp) v(outn)}]
    return [phasor [dict get $table time] [testbench::differential $table] $step $carrier \
        [lmap {amplitude frequency} $tones {set frequency}]]
}

proc blocker::main {} {
    variable carrier
    variable amplitude
    variable blockers
    variable level
    variable pair
    variable pair_level

    lassign [dict get [testbench::tuned [list $carrier]] $carrier] itune
    testbench::figure itune_3m5_ua [expr {$itune * 1e6}]
    testbench::core_figure
    set drive [list $amplitude $carrier]

    # carrier alone
    set reference [measure reference $itune $drive]
    testbench::figure gain_3m5_db [gain $reference $amplitude]

    # carrier with one blocker
    dict for {name frequency} $blockers {
        lassign [change $reference [measure $name $itune [concat $drive $level $frequency]]] gain phase
        testbench::figure gain_${name}_db $gain
        testbench::figure phase_${name}_deg $phase
    }

    # third-order product of two tones on the carrier
    set tones {}
    foreach frequency $pair {
        lappend tones $pair_level $frequency
    }
    set product [measure product $itune $tones]
    testbench::figure product_uv [expr {[referred $product $reference $amplitude] * 1e6}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    blocker::main
}
