namespace eval ::meas {
    namespace export settled overshoot peak lock_error
}

# time-weighted mean, lowest and highest value of a record between from and to,
# linear between samples
proc ::meas::Interval {ts vs from to} {
    set sum 0.0
    set width 0.0
    set low {}
    set high {}
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] \
            v0 [lrange $vs 0 end-1] v1 [lrange $vs 1 end] {
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        set width [expr {$width + $b - $a}]
        if {$low eq {}} {
            set low [expr {min($va, $vb)}]
            set high [expr {max($va, $vb)}]
        } else {
            set low [expr {min($low, $va, $vb)}]
            set high [expr {max($high, $va, $vb)}]
        }
    }
    return [list [expr {$sum / $width}] $low $high]
}

# tuning current at the end of a transient
proc ::meas::settled {times values period count tolerance} {
    set ts [Axis $times "settled: times" 2 0]
    set vs [Nums $values "settled: values" 2]
    SameLength $ts times $vs values
    set period [Num $period "settled: period"]
    set count [Num $count "settled: count"]
    set tol [Num $tolerance "settled: tolerance"]
    if {$period <= 0.0} {
        Fail INPUT "settled: period must be positive, got $period"
    }
    if {$count < 1.0 || $count != floor($count)} {
        Fail INPUT "settled: count must be a whole number of periods, 1 or\
            more, got $count"
    }
    if {$tol <= 0.0} {
        Fail INPUT "settled: tolerance must be positive, got $tol"
    }

    # last window and the one before it
    variable slack
    set span [expr {$count * $period}]
    set end [lindex $ts end]
    set middle [expr {$end - $span}]
    set start [expr {$end - 2.0 * $span}]
    set first [lindex $ts 0]
    if {$first > $start + $slack * max(abs($start), abs($end))} {
        Fail INPUT "settled: the record from $first to $end s is shorter than\
            two windows of [expr {int($count)}] periods ([expr {2.0 * $span}] s)"
    }
    lassign [Interval $ts $vs $start $middle] before
    lassign [Interval $ts $vs $middle $end] mean low high
    if {$mean == 0.0 || $before == 0.0} {
        Fail INPUT "settled: a window has a mean of 0 (last $mean, before\
            $before), ripple and drift are not finite"
    }

    set ripple [expr {($high - $low) / abs($mean)}]
    set drift [expr {($mean - $before) / abs($mean)}]
    if {abs($drift) > $tol} {
        Fail NOTSETTLED [format "settled: the loop has not settled: the mean\
            moves from %.6g to %.6g over the last two windows of %d periods,\
            a drift of %.3f%% against %.3f%% allowed" \
            $before $mean [expr {int($count)}] [expr {100.0 * $drift}] \
            [expr {100.0 * $tol}]]
    }
    return [dict create mean $mean ripple $ripple drift $drift]
}

# overshoot of a step response in percent of the step
proc ::meas::overshoot {times values step before after} {
    set ts [Axis $times "overshoot: times" 2 0]
    set vs [Nums $values "overshoot: values" 2]
    SameLength $ts times $vs values
    set step [Num $step "overshoot: step"]
    set before [Num $before "overshoot: before"]
    set after [Num $after "overshoot: after"]
    set size [expr {$after - $before}]
    if {$size == 0.0} {
        Fail INPUT "overshoot: before and after are both $after, there is\
            no step"
    }

    variable slack
    set from [expr {$step - $slack * max(abs($step), abs([lindex $ts end]))}]
    set sign [expr {$size > 0.0 ? 1.0 : -1.0}]
    set found 0
    set beyond 0.0
    foreach t $ts v $vs {
        if {$t >= $from} {
            set found 1
            set beyond [expr {max($beyond, $sign * ($v - $after))}]
        }
    }
    if {!$found} {
        Fail NOTFOUND "overshoot: no sample at or after the step at $step s\
            (the record ends at [lindex $ts end] s)"
    }
    return [expr {100.0 * $beyond / abs($size)}]
}

# frequency of the maximum of a sampled resonance
proc ::meas::peak {freqs magnitudes} {
    set fs [Axis $freqs "peak: freqs" 3]
    set ms [Nums $magnitudes "peak: magnitudes" 3]
    SameLength $fs freqs $ms magnitudes
    set i 0
    foreach m $ms {
        if {$m <= 0.0} {
            Fail INPUT "peak: magnitudes element $i is $m, must be positive"
        }
        incr i
    }

    set n [llength $ms]
    set top 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $ms $i] > [lindex $ms $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $n - 1} {
        Fail NOTFOUND "peak: the largest magnitude ([lindex $ms $top] at\
            [lindex $fs $top] Hz) is at the end of the sweep\
            ([lindex $fs 0] to [lindex $fs end] Hz)"
    }

    # parabola in log f and dB
    lassign [lrange $fs $top-1 $top+1] f0 f1 f2
    lassign [lrange $ms $top-1 $top+1] m0 m1 m2
    set x0 [expr {log($f0 / $f1)}]
    set x2 [expr {log($f2 / $f1)}]
    set y0 [expr {20.0 * log10($m0 / $m1)}]
    set y2 [expr {20.0 * log10($m2 / $m1)}]
    set shift [expr {0.5 * ($x0 * $x0 * $y2 - $x2 * $x2 * $y0) / ($x0 * $y2 - $x2 * $y0)}]
    return [expr {$f1 * exp($shift)}]
}

# deviation of the filter centre from the clock in percent
proc ::meas::lock_error {fc fclk} {
    set fc [Num $fc "lock_error: fc"]
    set fclk [Num $fclk "lock_error: fclk"]
    if {$fc <= 0.0} {
        Fail INPUT "lock_error: fc must be positive, got $fc"
    }
    if {$fclk <= 0.0} {
        Fail INPUT "lock_error: fclk must be positive, got $fclk"
    }
    return [expr {100.0 * ($fc / $fclk - 1.0)}]
}
