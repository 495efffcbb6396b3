package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] meas]]
package require ashtune 1.0

proc approx {what got want tol {mode rel}} {
    if {$mode eq "rel"} {
        set ok [expr {abs($got - $want) <= $tol * abs($want)}]
    } else {
        set ok [expr {abs($got - $want) <= $tol}]
    }
    if {$ok} {
        return {}
    }
    return [list "$what: got $got, want $want ($mode tol $tol)"]
}

proc holds {what cond} {
    if {[uplevel 1 [list expr $cond]]} {
        return {}
    }
    return [list "$what: $cond is false"]
}

# kind of the error a script raises, ok when it returns
proc kind {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 2]
    }
    return ok
}

proc logsweep {f0 f1 ppd} {
    set n [expr {int(round(log10($f1 / $f0) * $ppd))}]
    set out {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend out [expr {$f0 * 10.0 ** (log10($f1 / $f0) * $i / $n)}]
    }
    return $out
}

set PI 3.14159265358979323846

# settled

# uniform grid from 0 to stop
proc grid {stop step} {
    set out {}
    set n [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $n} {incr i} {
        lappend out [expr {$i * $step}]
    }
    return $out
}

# 80 steps in the first half of every period and 10 in the second, ending off the grid
proc uneven {stop period} {
    set out {}
    for {set k 0} {$k * $period < $stop} {incr k} {
        for {set j 0} {$j < 90} {incr j} {
            set phase [expr {$j < 80 ? $j / 160.0 : 0.5 + ($j - 80) / 20.0}]
            set t [expr {($k + $phase) * $period}]
            if {$t >= $stop} {
                break
            }
            lappend out $t
        }
    }
    lappend out $stop
    return $out
}

# first-order rise to level with a sine of peak-to-peak ripple on top
proc current {times level tau ripple period} {
    lmap t $times {
        expr {$level * (1.0 - exp(-$t / $tau)) + 0.5 * $ripple * sin(2.0 * $::PI * $t / $period)}
    }
}

test settled-1.1 {settled loop: mean, ripple and drift} -body {
    set ts [grid 40e-6 5e-9]
    set r [meas::settled $ts [current $ts 20e-6 2e-6 0.2e-6 0.5e-6] 0.5e-6 4 1e-3]
    concat \
        [approx mean [dict get $r mean] 20e-6 1e-4] \
        [approx ripple [dict get $r ripple] 0.01 0.02] \
        [approx drift [dict get $r drift] 0.0 1e-5 abs]
} -result {}

test settled-1.2 {non-uniform grid, window edges between samples} -body {
    set ts [uneven 40.065e-6 0.5e-6]
    set vs [current $ts 20e-6 2e-6 0.2e-6 0.5e-6]
    set r [meas::settled $ts $vs 0.5e-6 4 1e-3]
    set tail {}
    foreach t $ts v $vs {
        if {$t >= 38.065e-6} {
            lappend tail $v
        }
    }
    set plain [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
    concat \
        [holds "a plain sample mean is off" {abs($plain / 20e-6 - 1.0) > 1e-3}] \
        [approx mean [dict get $r mean] 20e-6 1e-4] \
        [approx ripple [dict get $r ripple] 0.01 0.02] \
        [approx drift [dict get $r drift] 0.0 1e-5 abs]
} -result {}

test settled-1.3 {ramps: drift in either direction, exact on a straight line} -body {
    set ts [grid 10e-6 0.1e-6]
    set up [meas::settled $ts [lmap t $ts {expr {10e-6 + $t}}] 1e-6 2 0.2]
    set down [meas::settled $ts [lmap t $ts {expr {30e-6 - $t}}] 1e-6 2 0.2]
    concat \
        [approx "rising mean" [dict get $up mean] 19e-6 1e-9] \
        [approx "rising drift" [dict get $up drift] [expr {2.0 / 19.0}] 1e-9] \
        [approx "rising ripple" [dict get $up ripple] [expr {2.0 / 19.0}] 1e-9] \
        [approx "falling mean" [dict get $down mean] 21e-6 1e-9] \
        [approx "falling drift" [dict get $down drift] [expr {-2.0 / 21.0}] 1e-9]
} -result {}

test settled-1.4 {a record of exactly two windows} -body {
    set ts [lrange [grid 10e-6 0.1e-6] 60 end]
    set r [meas::settled $ts [lmap t $ts {expr {10e-6 + $t}}] 1e-6 2 0.2]
    approx mean [dict get $r mean] 19e-6 1e-9
} -result {}

test settled-2.1 {a rising ramp} -body {
    set ts [grid 10e-6 0.1e-6]
    meas::settled $ts [lmap t $ts {expr {10e-6 + $t}}] 1e-6 2 0.01
} -returnCodes error -errorCode {ASHTUNE MEAS NOTSETTLED} \
    -match glob -result {*has not settled*1.7e-05 to 1.9e-05*10.526%*}

test settled-2.2 {a falling ramp} -body {
    set ts [grid 10e-6 0.1e-6]
    meas::settled $ts [lmap t $ts {expr {30e-6 - $t}}] 1e-6 2 0.01
} -returnCodes error -errorCode {ASHTUNE MEAS NOTSETTLED} -match glob -result {*2.3e-05 to 2.1e-05*-9.524%*}

test settled-2.3 {a loop still rising at the end of the record} -body {
    set ts [grid 10e-6 5e-9]
    meas::settled $ts [current $ts 20e-6 2e-6 0.2e-6 0.5e-6] 0.5e-6 4 1e-3
} -returnCodes error -errorCode {ASHTUNE MEAS NOTSETTLED} -match glob -result {*not settled*}

test settled-2.4 {a record shorter than the two windows} -body {
    set ts [lrange [grid 10e-6 0.1e-6] 61 end]
    meas::settled $ts [lmap t $ts {expr {10e-6 + $t}}] 1e-6 2 0.2
} -returnCodes error -errorCode {ASHTUNE MEAS INPUT} -match glob -result {*shorter than two windows*}

test settled-2.5 {a mean of 0} -body {
    meas::settled {0 1 2 3 4} {0 0 0 0 0} 1 2 0.1
} -returnCodes error -errorCode {ASHTUNE MEAS INPUT} -match glob -result {*mean of 0*}

test settled-2.6 {a count that is not whole} -body {
    meas::settled {0 1 2 3 4 5 6} {1 1 1 1 1 1 1} 1 1.5 0.1
} -returnCodes error -errorCode {ASHTUNE MEAS INPUT} -match glob -result {*whole number*}

test settled-2.7 {empty lists} -body {
    meas::settled {} {} 1 2 0.1
} -returnCodes error -errorCode {ASHTUNE MEAS INPUT} -match glob -result {*at least 2 points*}

test settled-2.8 {a text value} -body {
    meas::settled {0 1 2 3 4} {1 1 high 1 1} 1 2 0.1
} -returnCodes error -errorCode {ASHTUNE MEAS INPUT} -match glob -result {*"high" is not a number*}

test settled-2.9 {unequal lengths} -body {
    meas::settled {0 1 2 3 4} {1 1 1 1} 1 2 0.1
} -returnCodes error -errorCode {ASHTUNE MEAS INPUT} -match glob -result {*unequal lengths*}

# overshoot

# second-order step from before to after at step, natural frequency fn
proc second {times step before after fn zeta} {
    set w [expr {2.0 * $::PI * $fn}]
    set wd [expr {$w * sqrt(1.0 - $zeta * $zeta)}]
    lmap t $times {
        if {$t < $step} {
            set before
        } else {
            set x [expr {$t - $step}]
            expr {$before + ($after - $before) * (1.0 - exp(-$zeta * $w * $x) \
                * (cos($wd * $x) + $zeta / sqrt(1.0 - $zeta * $zeta) * sin($wd * $x)))}
        }
    }
}

set OVER [expr {100.0 * exp(-$PI * 0.5 / sqrt(0.75))}]

test overshoot-1.1 {damping 0.5, step up from a non-zero level} -body {
    set ts [grid 6e-6 2e-9]
    concat \
        [holds "about 16.3%" {abs($OVER - 16.3) < 0.01}] \
        [approx overshoot [meas::overshoot $ts [second $ts 1e-6 0.2 1.0 1e6 0.5] 1e-6 0.2 1.0] \
             $OVER 0.3 abs]
} -result {}

test overshoot-1.2 {the mirrored step down on a non-uniform grid} -body {
    set ts [lmap i [grid 3000 1] {expr {6e-6 * ($i / 3000.0) ** 1.5}}]
    approx overshoot [meas::overshoot $ts [second $ts 1e-6 1.0 0.2 1e6 0.5] 1e-6 1.0 0.2] \
        $OVER 0.3 abs
} -result {}

test overshoot-1.3 {a monotone step, up and down} -body {
    set ts [grid 6e-6 2e-9]
    set rise [lmap t $ts {expr {$t < 1e-6 ? 0.2 : 1.0 - 0.8 * exp(-($t - 1e-6) / 0.3e-6)}}]
    set fall [lmap v $rise {expr {1.2 - $v}}]
    list [meas::overshoot $ts $rise 1e-6 0.2 1.0] [meas::overshoot $ts $fall 1e-6 1.0 0.2]
} -result {0.0 0.0}

test overshoot-1.4 {samples before the step do not count} -body {
    set ts [grid 6e-6 2e-9]
    set vs [lreplace [second $ts 1e-6 0.2 1.0 1e6 0.5] 100 100 3.0]
    approx overshoot [meas::overshoot $ts $vs 1e-6 0.2 1.0] $OVER 0.3 abs
} -result {}

test overshoot-2.1 {no step} -body {
    meas::overshoot {0 1 2} {1 1 1} 1 1 1
} -returnCodes error -errorCode {ASHTUNE MEAS INPUT} -match glob -result {*no step*}

test overshoot-2.2 {a step after the record} -body {
    meas::overshoot {0 1 2} {0 0 0} 3 0 1
} -returnCodes error -errorCode {ASHTUNE MEAS NOTFOUND} -match glob -result {*no sample*}

test overshoot-2.3 {garbled input} -body {
    list [kind {meas::overshoot {} {} 0 0 1}] [kind {meas::overshoot {0 1 2} {0 x 1} 0 0 1}] \
        [kind {meas::overshoot {0 1 2} {0 1} 0 0 1}] [kind {meas::overshoot {0 1 2} {0 1 1} 0 low 1}]
} -result {INPUT INPUT INPUT INPUT}

# peak

# Lorentzian of half-width f0 / 20 on 200 points a decade, its centre offset steps from a grid point
set PF [logsweep 1e6 1e7 200]
proc lorentz {offset} {
    set f0 [expr {[lindex $::PF 109] * 10.0 ** ($offset / 200.0)}]
    set width [expr {$f0 / 20.0}]
    list $f0 [lmap f $::PF {expr {1.0 / (1.0 + (($f - $f0) / $width) ** 2)}}]
}

test peak-1.1 {the nearest grid point below the peak} -body {
    lassign [lorentz 0.3] f0 ms
    concat \
        [holds "the grid point is off" {abs([lindex $PF 109] / $f0 - 1.0) > 3e-3}] \
        [approx peak [meas::peak $PF $ms] $f0 5e-4]
} -result {}

test peak-1.2 {the nearest grid point above the peak} -body {
    lassign [lorentz -0.3] f0 ms
    approx peak [meas::peak $PF $ms] $f0 5e-4
} -result {}

test peak-1.3 {the peak halfway between two grid points} -body {
    lassign [lorentz 0.5] f0 ms
    approx peak [meas::peak $PF $ms] $f0 5e-4
} -result {}

test peak-2.1 {a peak above the sweep} -body {
    meas::peak {1e6 2e6 3e6 4e6} {0.1 0.2 0.4 0.9}
} -returnCodes error -errorCode {ASHTUNE MEAS NOTFOUND} -match glob -result {*end of the sweep*}

test peak-2.2 {a peak below the sweep} -body {
    meas::peak {1e6 2e6 3e6 4e6} {0.9 0.4 0.2 0.1}
} -returnCodes error -errorCode {ASHTUNE MEAS NOTFOUND} -match glob -result {*end of the sweep*}

test peak-2.3 {a magnitude of 0} -body {
    meas::peak {1e6 2e6 3e6} {0.1 0.9 0}
} -returnCodes error -errorCode {ASHTUNE MEAS INPUT} -match glob -result {*must be positive*}

test peak-2.4 {garbled input} -body {
    list [kind {meas::peak {} {}}] [kind {meas::peak {1e6 2e6 3e6} {0.1 peak 0.2}}] \
        [kind {meas::peak {1e6 2e6 3e6} {0.1 0.2}}] [kind {meas::peak {1e6 3e6 2e6} {0.1 0.2 0.1}}]
} -result {INPUT INPUT INPUT INPUT}

# lock_error

test lock_error-1.1 {above and below the clock} -body {
    concat \
        [approx high [meas::lock_error 3.507e6 3.5e6] 0.2 1e-9] \
        [approx low [meas::lock_error 3.493e6 3.5e6] -0.2 1e-9]
} -result {}

test lock_error-2.1 {non-positive or garbled inputs} -body {
    list [kind {meas::lock_error 3.5e6 0}] [kind {meas::lock_error -3.5e6 3.5e6}] \
        [kind {meas::lock_error 3.5e6 clock}] [kind {meas::lock_error {} 3.5e6}]
} -result {INPUT INPUT INPUT INPUT}

cleanupTests
