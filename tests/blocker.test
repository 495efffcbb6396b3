package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches blocker.tcl]

# times and samples of tones {amplitude frequency degrees} from 0 to stop
# the first tone grows by growth over the record and its phase moves by drift degrees a microsecond
proc record {tones {growth 0.0} {drift 0.0} {stop 26e-6} {step 5e-9}} {
    set pi 3.14159265358979323846
    set times {}
    set samples {}
    set count [expr {round($stop / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set sum 0.0
        set first 1
        foreach {amplitude frequency degrees} $tones {
            if {$first} {
                set amplitude [expr {$amplitude * (1.0 + $growth * $t / $stop)}]
                set degrees [expr {$degrees + $drift * $t * 1e6}]
                set first 0
            }
            set sum [expr {$sum + $amplitude * sin(2.0 * $pi * $frequency * $t + $degrees * $pi / 180.0)}]
        }
        lappend times $t
        lappend samples $sum
    }
    return [list $times $samples]
}

proc carrier {tones args} {
    lassign [record $tones {*}$args] times samples
    set frequencies [lmap {amplitude frequency degrees} $tones {set frequency}]
    return [blocker::phasor $times $samples 5e-9 3.5e6 $frequencies]
}

proc polar {phasor} {
    lassign $phasor x y
    format "%.5f %.3f" [expr {hypot($x, $y)}] [expr {atan2($y, $x) * 180.0 / $meas::pi}]
}

proc towards {magnitude degrees} {
    set radians [expr {$degrees * $meas::pi / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

# phasor with its settling check
test phasor-1.1 {carrier beside a 1.8 MHz blocker, a sine at 20 degrees reads 90 degrees behind} -body {
    polar [carrier {0.05 3.5e6 20 0.3 1.8e6 0}]
} -result {0.05000 -70.000}

test phasor-1.2 {a 1 mV product beside two 100 mV tones at 5.3 and 7.1 MHz} -body {
    polar [carrier {0.001 3.5e6 -40 0.1 5.3e6 0 0.1 7.1e6 0}]
} -result {0.00100 -130.000}

test phasor-1.3 {a drift inside the tolerance passes} -body {
    polar [carrier {0.05 3.5e6 0} 0.0 0.02]
} -result {0.05000 -89.580}

test phasor-2.1 {a carrier still growing by 5% over the record} -body {
    carrier {0.05 3.5e6 0 0.3 1.8e6 0} 0.05
} -returnCodes error -match glob -result {*moves 0.032? dB and *degrees*has not settled*}

test phasor-2.2 {a carrier whose phase still moves 0.1 degree a microsecond} -body {
    carrier {0.05 3.5e6 0 0.3 6.9e6 0} 0.0 0.1
} -returnCodes error -match glob -result {*moves *0.0000 dB and 0.200 degrees*has not settled*}

test phasor-2.3 {a blocker at 1.75 MHz holds no whole number of cycles in a window} -body {
    carrier {0.05 3.5e6 0 0.3 1.75e6 0}
} -returnCodes error -match glob -result {*holds 17.5 cycles of 1.75e+06 Hz*}

test phasor-2.4 {a tone whose windows are no whole number of cycles apart} -body {
    lassign [record {0.05 3.3e6 0}] times samples
    blocker::phasor $times $samples 5e-9 3.3e6 3.3e6
} -returnCodes error -match glob -result {*6.6 cycles of 3.3e+06 Hz apart*}

test phasor-2.5 {a record sampled at 3 ns holds no whole number of carrier cycles} -body {
    lassign [record {0.05 3.5e6 0} 0.0 0.0 26e-6 3e-9] times samples
    blocker::phasor $times $samples 3e-9 3.5e6 3.5e6
} -returnCodes error -match glob -result {*not a whole number (coherent sampling needed)*}

test phasor-2.6 {a record sampled at 5 ns read as 2.5 ns} -body {
    lassign [record {0.05 3.5e6 0}] times samples
    blocker::phasor $times $samples 2.5e-9 3.5e6 3.5e6
} -returnCodes error -match glob -result {*holds 2000 samples from 1.4e-05 to 2.4e-05 s, not 4000*}

test phasor-2.7 {a record that stops before its second window ends} -body {
    carrier {0.05 3.5e6 0} 0.0 0.0 25e-6
} -returnCodes error -match glob -result {*holds 1801 samples from 1.6e-05 to 2.6e-05 s, not 2000*}

test phasor-2.8 {a garbled sample} -body {
    lassign [record {0.05 3.5e6 0}] times samples
    blocker::phasor $times [lreplace $samples 2500 2500 0,013] 5e-9 3.5e6 3.5e6
} -returnCodes error -match glob -result {*"0,013" is not a number*}

test phasor-2.9 {NaN in the record} -body {
    lassign [record {0.05 3.5e6 0}] times samples
    blocker::phasor $times [lreplace $samples 3000 3000 NaN] 5e-9 3.5e6 3.5e6
} -returnCodes error -match glob -result {*NaN*}

test phasor-2.10 {a silent output} -body {
    carrier {0.0 3.5e6 0 0.0 1.8e6 0}
} -returnCodes error -match glob -result {*no tone at 3.5e6 Hz*}

test phasor-2.11 {a garbled frequency among the tones} -body {
    lassign [record {0.05 3.5e6 0}] times samples
    blocker::phasor $times $samples 5e-9 3.5e6 {3.5e6 1.8MHz}
} -returnCodes error -match glob -result {*frequency "1.8MHz" is not a number*}

# change against the reference
test change-1.1 {a lead of 20 degrees and a loss of 2 dB, in both orders} -body {
    set reference [carrier {0.052 3.5e6 30 0.3 1.8e6 0}]
    set blocked [carrier [list [expr {0.052 * 10 ** (-2.0 / 20)}] 3.5e6 50 0.3 1.8e6 0]]
    list [rounded [blocker::change $reference $blocked]] [rounded [blocker::change $blocked $reference]]
} -result {{-2.000 20.000} {2.000 -20.000}}

test change-1.2 {a lag of 6 degrees beside a 6.9 MHz blocker} -body {
    set reference [carrier {0.05 3.5e6 0 0.002 6.9e6 0}]
    set blocked [carrier {0.045 3.5e6 -6 0.002 6.9e6 0}]
    rounded [blocker::change $reference $blocked]
} -result {-0.915 -6.000}

test change-1.3 {a change across 180 degrees is wrapped, in both orders} -body {
    list [rounded [blocker::change [towards 1.0 170] [towards 1.0 -170]]] \
        [rounded [blocker::change [towards 1.0 -170] [towards 1.0 170]]]
} -result {{0.000 20.000} {0.000 -20.000}}

test change-1.4 {a reversed phasor is 180 degrees, never -180} -body {
    list [rounded [blocker::change {1 0} {-1 0}]] [rounded [blocker::change {-1 0} {1 0}]]
} -result {{0.000 180.000} {0.000 180.000}}

test change-1.5 {half the amplitude} -body {
    rounded [blocker::change {0 -0.05} {0 -0.025}]
} -result {-6.021 0.000}

test change-2.1 {a zero reference} -body {
    blocker::change {0 0} {0 -0.05}
} -returnCodes error -match glob -result {*reference phasor is zero*}

test change-2.2 {a garbled phasor} -body {
    blocker::change {0 -0.05} {0 -0,05}
} -returnCodes error -match glob -result {*"-0,05" is not a number*}

test change-2.3 {a phasor of three parts} -body {
    blocker::change {0 -0.05 1} {0 -0.05}
} -returnCodes error -match glob -result {*is not a phasor*}

test change-2.4 {a carrier lost under the blocker} -body {
    blocker::change {0 -0.05} {0 0}
} -returnCodes error -match glob -result {*is 0, its level in dB is not finite*}

# gain and product referred to the input
test gain-1.1 {output of 0.052 against 0.05 at the input} -body {
    format %.4f [blocker::gain {0.02 -0.048} 0.05]
} -result 0.3407

test gain-2.1 {no input amplitude} -body {
    blocker::gain {0 -0.05} 0
} -returnCodes error -match glob -result {*amplitude must be positive*}

test referred-1.1 {1.2 mV at the output through a gain of 1.2} -body {
    format %.6f [blocker::referred {0.00072 -0.00096} {0 -0.06} 0.05]
} -result 0.001000

test referred-1.2 {the same product through a gain of 0.6 refers to twice the level} -body {
    format %.6f [blocker::referred {0.00072 -0.00096} {0.018 -0.024} 0.05]
} -result 0.002000

test referred-2.1 {a zero reference} -body {
    blocker::referred {0 -0.001} {0 0} 0.05
} -returnCodes error -match glob -result {*reference phasor is zero*}

test referred-2.2 {a negative amplitude} -body {
    blocker::referred {0 -0.001} {0 -0.05} -0.05
} -returnCodes error -match glob -result {*amplitude must be positive*}

test referred-2.3 {a garbled product} -body {
    blocker::referred {0 x} {0 -0.05} 0.05
} -returnCodes error -match glob -result {*"x" is not a number*}

# drive
test signal-1.1 {carrier and blocker as one behavioural source} -body {
    blocker::signal {0.05 3.5e6 0.3 1.8e6}
} -result {v = 0.05*sin(2*pi*3.5e6*time) + 0.3*sin(2*pi*1.8e6*time)}

cleanupTests
