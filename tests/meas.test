package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] meas]]
package require ashtune 1.0

# Each check returns {} when it holds and a one-element complaint otherwise,
# so that a body returning [concat ...] shows the numbers only on failure.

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

# log sweep, ends included
proc logsweep {f0 f1 ppd} {
    set n [expr {int(round(log10($f1 / $f0) * $ppd))}]
    set out {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend out [expr {$f0 * 10.0 ** (log10($f1 / $f0) * $i / $n)}]
    }
    return $out
}

# Butterworth bandpass, H(p) = 1 / ((p + 1)(p^2 + p + 1)), p = j (f/fc - fc/f) / w
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc butter3_db {f fc w} {
    set x [expr {($f / $fc - $fc / $f) / $w}]
    set p [list 0.0 $x]
    set d1 [list 1.0 $x]                                ;# p + 1
    set p2 [cmul $p $p]
    set d2 [list [expr {[lindex $p2 0] + 1.0}] [expr {[lindex $p2 1] + $x}]]
    lassign [cmul $d1 $d2] dr di                        ;# denominator
    return [expr {-10.0 * log10($dr * $dr + $di * $di)}]
}

# band edges, level dB down
proc butter3_edges {fc w level} {
    set x [expr {$w * (10.0 ** ($level / 10.0) - 1.0) ** (1.0 / 6.0)}]
    set r [expr {sqrt(1.0 + ($x / 2.0) ** 2)}]
    list [expr {$fc * ($r - $x / 2.0)}] [expr {$fc * ($r + $x / 2.0)}]
}

set FC 3.5e6
set W 0.17
set bpf [logsweep 1e6 12e6 1000]
set bpg {}
foreach f $bpf {
    lappend bpg [butter3_db $f $FC $W]
}

# synthetic response

test butter-1.1 {the complex-arithmetic response equals the closed form} -body {
    set r {}
    foreach f {1e6 2.9e6 3.5e6 4.1e6 9e6} {
        set x [expr {($f / $FC - $FC / $f) / $W}]
        set want [expr {-10.0 * log10(1.0 + $x ** 6)}]
        lappend r {*}[approx "|H| at $f" [butter3_db $f $FC $W] $want 1e-9 abs]
    }
    set r
} -result {}

# band

test band-1.1 {Butterworth bandpass: geometric centre and bandwidth} -body {
    set b [meas::band $bpf $bpg]
    lassign [butter3_edges $FC $W 3.0103] flo3 fhi3
    concat \
        [approx fc [dict get $b fc] $FC 0.002] \
        [approx fbw [dict get $b fbw] [expr {100.0 * $W}] 0.005] \
        [approx "closed-form fbw" [expr {100.0 * ($fhi3 - $flo3) / $FC}] \
             [expr {100.0 * $W}] 1e-6] \
        [holds "flo < fhi" {[dict get $b flo] < [dict get $b fhi]}] \
        [approx gain [dict get $b gain] 0.0 0.01 abs]
} -result {}

test band-1.2 {edges at exactly 3.000 dB below the maximum} -body {
    set b [meas::band $bpf $bpg]
    lassign [butter3_edges $FC $W 3.0] flo fhi
    concat \
        [approx flo [dict get $b flo] $flo 2e-4] \
        [approx fhi [dict get $b fhi] $fhi 2e-4] \
        [approx fbw [dict get $b fbw] [expr {100.0 * ($fhi - $flo) / sqrt($flo * $fhi)}] 1e-3]
} -result {}

test band-1.3 {the reference is the maximum, not 0 dB: +12 dB gain} -body {
    set g12 {}
    foreach g $bpg {
        lappend g12 [expr {$g + 12.0}]
    }
    set b [meas::band $bpf $g12]
    concat \
        [approx fc [dict get $b fc] $FC 0.002] \
        [approx fbw [dict get $b fbw] [expr {100.0 * $W}] 0.005] \
        [approx gain [dict get $b gain] 12.0 0.01 abs]
} -result {}

test band-1.4 {tilted flat top: maximum off centre, fc stays geometric} -body {
    set gt {}
    foreach f $bpf g $bpg {
        lappend gt [expr {$g + 0.5 * log($f / $FC) / log(2.0)}]   ;# +0.5 dB/octave
    }
    set imax 0
    set i 0
    foreach g $gt {
        if {$g > [lindex $gt $imax]} {
            set imax $i
        }
        incr i
    }
    set fmax [lindex $bpf $imax]
    set b [meas::band $bpf $gt]
    set fc [dict get $b fc]
    set gfc [expr {[butter3_db $fc $FC $W] + 0.5 * log($fc / $FC) / log(2.0)}]
    concat \
        [holds "the case's maximum is >2% from the centre" \
             {abs($fmax / $FC - 1.0) > 0.02}] \
        [approx fc [dict get $b fc] $FC 0.01] \
        [approx fbw [dict get $b fbw] [expr {100.0 * $W}] 0.01] \
        [holds "fc is not the maximum's frequency" \
             {abs([dict get $b fc] / $fmax - 1.0) > 0.015}] \
        [approx "gain at fc" [dict get $b gain] $gfc 0.002 abs] \
        [holds "gain at fc differs from the maximum" \
             {[lindex $gt $imax] - $gfc > 0.01}]
} -result {}

test band-1.5 {spurs outside the band above max-3 dB: first crossings win} -body {
    # narrow bumps to -1 dB around 1.6 MHz and 8 MHz, far outside the band
    set gs {}
    foreach f $bpf g $bpg {
        set bump1 [expr {-1.0 - 400.0 * log($f / 1.6e6) ** 2}]
        set bump2 [expr {-1.0 - 400.0 * log($f / 8e6) ** 2}]
        lappend gs [expr {max($g, $bump1, $bump2)}]
    }
    set b [meas::band $bpf $gs]
    concat \
        [approx fc [dict get $b fc] $FC 0.002] \
        [approx fbw [dict get $b fbw] [expr {100.0 * $W}] 0.005]
} -result {}

test band-2.1 {a low-pass response has no low edge} -body {
    set gs {}
    foreach f $bpf {
        lappend gs [expr {-10.0 * log10(1.0 + ($f / 3e6) ** 6)}]
    }
    meas::band $bpf $gs
} -returnCodes error -match glob -result {*low side*}

test band-2.2 {a high-pass response has no high edge} -body {
    set gs {}
    foreach f $bpf {
        lappend gs [expr {-10.0 * log10(1.0 + ($f / 3e6) ** -6)}]
    }
    meas::band $bpf $gs
} -returnCodes error -match glob -result {*high side*}

test band-2.3 {a band wider than the sweep fails} -body {
    meas::band [lrange $bpf 520 570] [lrange $bpg 520 570]
} -returnCodes error -match glob -result {*does not fall 3 dB*}

test band-2.4 {unequal lengths} -body {
    meas::band $bpf [lrange $bpg 1 end]
} -returnCodes error -match glob -result {*unequal lengths*}

test band-2.5 {frequencies not strictly increasing} -body {
    meas::band {1e6 3e6 3e6 5e6} {-10 0 -1 -10}
} -returnCodes error -match glob -result {*not strictly increasing*}

test band-2.6 {a NaN gain} -body {
    meas::band {1e6 3e6 4e6 5e6} {-10 NaN -1 -10}
} -returnCodes error -match glob -result {*not a finite number*}

test band-2.7 {a non-numeric gain} -body {
    meas::band {1e6 3e6 4e6 5e6} {-10 0 x -10}
} -returnCodes error -match glob -result {*"x" is not a number*}

test band-2.8 {too few points} -body {
    meas::band {1e6 2e6} {-10 0}
} -returnCodes error -match glob -result {*at least 3 points*}

# rejection

test rejection-1.1 {Butterworth: rejection at 2x and 0.5x, closed form} -body {
    # x = 2 - 1/2 = 1.5 at both 2 fc and fc/2
    set want [expr {10.0 * log10(1.0 + (1.5 / $W) ** 6)}]
    concat \
        [approx "at 2x" [meas::rejection $bpf $bpg $FC 2.0] $want 0.02 abs] \
        [approx "at 0.5x" [meas::rejection $bpf $bpg $FC 0.5] $want 0.02 abs] \
        [holds "about 56.7 dB" {abs($want - 56.73) < 0.01}]
} -result {}

test rejection-1.2 {exact on a straight line in log f, positive when attenuated} -body {
    set fs {1e2 1e3 1e4 1e5}
    set gs {40 20 0 -20}
    concat \
        [approx "1 kHz, x10" [meas::rejection $fs $gs 1e3 10] 20.0 1e-9 abs] \
        [approx "10 kHz, x0.1" [meas::rejection $fs $gs 1e4 0.1] -20.0 1e-9 abs] \
        [approx "300 Hz, x10" [meas::rejection $fs $gs 3e2 10] 20.0 1e-9 abs] \
        [approx "300 Hz, x2" [meas::rejection $fs $gs 3e2 2] [expr {20.0 * log10(2.0)}] 1e-9 abs]
} -result {}

test rejection-2.1 {factor*fc above the sweep} -body {
    meas::rejection $bpf $bpg $FC 4.0
} -returnCodes error -match glob -result {*outside the data*}

test rejection-2.2 {factor*fc below the sweep} -body {
    meas::rejection $bpf $bpg $FC 0.25
} -returnCodes error -match glob -result {*outside the data*}

test rejection-2.3 {fc outside the sweep} -body {
    meas::rejection $bpf $bpg 20e6 0.5
} -returnCodes error -match glob -result {*outside the data*}

test rejection-2.4 {a non-positive factor} -body {
    meas::rejection $bpf $bpg $FC 0
} -returnCodes error -match glob -result {*factor must be positive*}

# at

test at-1.1 {linear in log x} -body {
    concat \
        [approx "at sqrt(10)*10" [meas::at {1 10 100} {0 1 2} [expr {sqrt(10.0) * 10}]] 1.5 1e-12 abs] \
        [approx "at 2" [meas::at {1 10 100} {0 1 2} 2] [expr {log10(2.0)}] 1e-12 abs] \
        [approx "at 50, falling" [meas::at {1 10 100} {4 2 -6} 50] [expr {2.0 - 8.0 * log10(5.0)}] 1e-12 abs]
} -result {}

test at-1.2 {the end points and an inner point are returned exactly} -body {
    list [meas::at {1 10 100} {0 1 2} 1] [meas::at {1 10 100} {0 1 2} 10] \
        [meas::at {1 10 100} {0 1 2} 100]
} -result {0.0 1.0 2.0}

test at-1.3 {an end written with 11 digits by ngspice still matches} -body {
    meas::at {1e4 9.9999999999e+05} {0 2} 1e6
} -result 2.0

test at-2.1 {below the first x} -body {
    meas::at {1 10 100} {0 1 2} 0.99
} -returnCodes error -match glob -result {*outside the data*}

test at-2.2 {above the last x} -body {
    meas::at {1 10 100} {0 1 2} 101
} -returnCodes error -match glob -result {*outside the data*}

test at-2.3 {xs not increasing} -body {
    meas::at {1 100 10} {0 1 2} 5
} -returnCodes error -match glob -result {*not strictly increasing*}

test at-2.4 {xs not positive} -body {
    meas::at {0 10 100} {0 1 2} 5
} -returnCodes error -match glob -result {*must be positive*}

test at-2.5 {unequal lengths} -body {
    meas::at {1 10 100} {0 1} 5
} -returnCodes error -match glob -result {*unequal lengths*}

test at-2.6 {an infinite value} -body {
    meas::at {1 10 100} {0 Inf 2} 5
} -returnCodes error -match glob -result {*not a finite number*}

test at-2.7 {a non-numeric x} -body {
    meas::at {1 10 100} {0 1 2} five
} -returnCodes error -match glob -result {*"five" is not a number*}

# solve

test solve-1.1 {rising ys: a power law is solved exactly} -body {
    # fc = 3 MHz * sqrt(x / 4 uA)
    set xs {4e-6 8e-6 16e-6 32e-6}
    set ys {}
    foreach x $xs {
        lappend ys [expr {3e6 * sqrt($x / 4e-6)}]
    }
    concat \
        [approx "3.5 MHz" [meas::solve $xs $ys 3.5e6] [expr {4e-6 * (3.5 / 3.0) ** 2}] 1e-9] \
        [approx "7.5 MHz" [meas::solve $xs $ys 7.5e6] [expr {4e-6 * 2.5 ** 2}] 1e-9]
} -result {}

test solve-1.2 {falling ys} -body {
    concat \
        [approx "1/x = 0.1" [meas::solve {1 5 20} {1 0.2 0.05} 0.1] 10.0 1e-12] \
        [approx "1/x = 0.5" [meas::solve {1 5 20} {1 0.2 0.05} 0.5] 2.0 1e-12]
} -result {}

test solve-1.3 {the first bracketing pair wins} -body {
    approx "first" [meas::solve {1 2 3 4} {1 4 1 4} 2] [expr {sqrt(2.0)}] 1e-12
} -result {}

test solve-1.4 {a target equal to a sample} -body {
    list [meas::solve {1 2 4} {10 20 40} 20] [meas::solve {1 2 4} {10 20 40} 40]
} -result {2.0 4.0}

test solve-2.1 {target above the rising ys} -body {
    meas::solve {4 8 16 32} {3e6 3.5e6 4e6 4.6e6} 5e6
} -returnCodes error -match glob -result {*not bracketed*}

test solve-2.2 {target below the rising ys} -body {
    meas::solve {4 8 16 32} {3e6 3.5e6 4e6 4.6e6} 2.9e6
} -returnCodes error -match glob -result {*not bracketed*}

test solve-2.3 {target off the end of falling ys} -body {
    meas::solve {1 5 20} {1 0.2 0.05} 0.01
} -returnCodes error -match glob -result {*not bracketed*}

test solve-2.4 {a non-positive y cannot be taken in log} -body {
    meas::solve {1 5 20} {1 0 -1} 0.5
} -returnCodes error -match glob -result {*must be positive*}

test solve-2.5 {unequal lengths} -body {
    meas::solve {1 5 20} {1 0.2} 0.5
} -returnCodes error -match glob -result {*unequal lengths*}

# tone and hd3

# x(t) = 0.2 + 1.0 sin(w t + 0.3) + 0.05 sin(2 w t + 1.0) + 0.01 sin(3 w t + 0.7)
proc testsignal {n dt f0} {
    set pi 3.14159265358979323846
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$i * $dt}]
        lappend out [expr {0.2 + sin(2 * $pi * $f0 * $t + 0.3) \
            + 0.05 * sin(4 * $pi * $f0 * $t + 1.0) \
            + 0.01 * sin(6 * $pi * $f0 * $t + 0.7)}]
    }
    return $out
}
set F0 3.5e6
set DT [expr {1.0 / (64 * $F0)}]
set SIG [testsignal 1024 $DT $F0]     ;# 16 whole cycles

test tone-1.1 {tone levels of a coherent record} -body {
    concat \
        [approx fundamental [meas::db [meas::tone $SIG $DT $F0]] 0.0 0.1 abs] \
        [approx "second harmonic" [meas::db [meas::tone $SIG $DT [expr {2 * $F0}]]] \
             [meas::db 0.05] 0.1 abs] \
        [approx "third harmonic" [meas::db [meas::tone $SIG $DT [expr {3 * $F0}]]] \
             -40.0 0.1 abs] \
        [approx "an empty bin" [meas::tone $SIG $DT [expr {5 * $F0}]] 0.0 1e-9 abs]
} -result {}

test hd3-1.1 {HD3 of a coherent record, -40 dBc} -body {
    approx hd3 [meas::hd3 $SIG $DT $F0] -40.0 0.1 abs
} -result {}

test hd3-1.2 {HD3 does not depend on the fundamental's level} -body {
    set s2 {}
    foreach x $SIG {
        lappend s2 [expr {0.1 * $x}]
    }
    approx hd3 [meas::hd3 $s2 $DT $F0] -40.0 0.1 abs
} -result {}

test tone-2.1 {a non-coherent record fails (1000 samples: 15.625 cycles)} -body {
    meas::tone [lrange $SIG 0 999] $DT $F0
} -returnCodes error -match glob -result {*not a whole number*}

test tone-2.2 {a slightly wrong frequency fails} -body {
    meas::tone $SIG $DT [expr {$F0 * 1.0001}]
} -returnCodes error -match glob -result {*not a whole number*}

test hd3-2.1 {hd3 on a non-coherent record fails} -body {
    meas::hd3 [lrange $SIG 0 999] $DT $F0
} -returnCodes error -match glob -result {*not a whole number*}

test tone-2.3 {above half the sample rate} -body {
    meas::tone $SIG $DT [expr {40 * $F0}]
} -returnCodes error -match glob -result {*half the sample rate*}

test tone-2.4 {a NaN sample} -body {
    meas::tone [lreplace $SIG 5 5 NaN] $DT $F0
} -returnCodes error -match glob -result {*not a finite number*}

# transfer and wrap

# amplitude * sin(2 pi f (t - delay)) sampled from time start, 20 cycles at 200 samples a cycle
proc delayed {amplitude f delay start} {
    set pi 3.14159265358979323846
    set dt [expr {1.0 / (200 * $f)}]
    set out {}
    for {set i 0} {$i < 4000} {incr i} {
        set t [expr {$start + $i * $dt}]
        lappend out [expr {$amplitude * sin(2 * $pi * $f * ($t - $delay))}]
    }
    return $out
}
set FT 3e6
set DTT [expr {1.0 / (200 * $FT)}]

test transfer-1.1 {a sine delayed by 10 ns at 3 MHz lags 10.8 degrees, 6 dB up} -body {
    lassign [meas::transfer [delayed 0.2 $FT 10e-9 0.0] $DTT $FT 0.0 0.1] gain phase
    concat [approx gain $gain 6.0206 1e-3 abs] [approx phase $phase -10.8 1e-6 abs]
} -result {}

test transfer-1.2 {a record that starts late, one step after 39 cycles, keeps its phase} -body {
    set start [expr {39.0 / $FT + $DTT}]
    lassign [meas::transfer [delayed 0.05 $FT -20e-9 $start] $DTT $FT $start 0.1] gain phase
    concat [approx gain $gain -6.0206 1e-3 abs] [approx phase $phase 21.6 1e-6 abs]
} -result {}

test transfer-1.3 {a lag past 180 degrees wraps to a lead} -body {
    lassign [meas::transfer [delayed 0.1 $FT 200e-9 0.0] $DTT $FT 0.0 0.1] gain phase
    approx phase $phase 144.0 1e-6 abs
} -result {}

test transfer-2.1 {a record that is not coherent} -body {
    meas::transfer [lrange [delayed 0.1 $FT 0.0 0.0] 0 3949] $DTT $FT 0.0 0.1
} -returnCodes error -match glob -result {transfer:*not a whole number*}

test transfer-2.2 {a garbled start time} -body {
    meas::transfer [delayed 0.1 $FT 0.0 0.0] $DTT $FT 1.0e-6x 0.1
} -returnCodes error -match glob -result {*not a number*}

test transfer-2.3 {an input of no amplitude} -body {
    meas::transfer [delayed 0.1 $FT 0.0 0.0] $DTT $FT 0.0 0.0
} -returnCodes error -match glob -result {*must be positive*}

# describing function
proc curve {slope cubic square} {
    set inputs {}
    set outputs {}
    for {set k -100} {$k <= 100} {incr k} {
        set x [expr {$k * 0.004}]
        lappend inputs $x
        lappend outputs [expr {$slope * $x + $square * $x * $x + $cubic * $x ** 3}]
    }
    return [list $inputs $outputs]
}

test describing-1.1 {a compressing cubic at 0.1: 2 - 0.75 * 5 * 0.01, the square term left out} -body {
    lassign [curve 2.0 -5.0 3.0] inputs outputs
    approx g1 [meas::describing $inputs $outputs 0.1] 1.9625 2e-4
} -result {}

test describing-1.2 {an expanding cubic at 0.2 gains 0.75 * 5 * 0.04} -body {
    lassign [curve 2.0 5.0 0.0] inputs outputs
    approx g1 [meas::describing $inputs $outputs 0.2] 2.15 2e-4
} -result {}

test describing-1.3 {an inverting curve keeps its sign} -body {
    lassign [curve -1.0 0.0 0.0] inputs outputs
    approx g1 [meas::describing $inputs $outputs 0.3] -1.0 1e-6
} -result {}

test describing-2.1 {an amplitude beyond the swept inputs} -body {
    lassign [curve 1.0 0.0 0.0] inputs outputs
    meas::describing $inputs $outputs 0.5
} -returnCodes error -match glob -result {describing: amplitude 0.5 is outside*}

test describing-2.2 {inputs out of order} -body {
    meas::describing {0.0 -0.1 0.1} {0.0 -1.0 1.0} 0.05
} -returnCodes error -match glob -result {*not strictly increasing*}

test describing-2.3 {a garbled output} -body {
    meas::describing {-0.1 0.0 0.1} {-1.0 0.0x 1.0} 0.05
} -returnCodes error -match glob -result {*not a number*}

test describing-2.4 {outputs shorter than inputs} -body {
    meas::describing {-0.1 0.0 0.1 0.2} {-1.0 0.0 1.0} 0.05
} -returnCodes error -match glob -result {*unequal lengths*}

test wrap-1.1 {angles fold into (-180, 180]} -body {
    lmap angle {180 -180 181 -181 540 -539.5 10} {meas::wrap $angle}
} -result {180.0 180.0 -179.0 179.0 180.0 -179.5 10.0}

test wrap-2.1 {a garbled angle} -body {
    meas::wrap ten
} -returnCodes error -match glob -result {*not a number*}

# im3

# tones of 1.0 and 0.8 at f1 and f2, products of a at 2 f1 - f2 and b at 2 f2 - f1
proc twotone {a b} {
    set pi 3.14159265358979323846
    set out {}
    for {set i 0} {$i < 2000} {incr i} {
        set x [expr {2.0 * $pi * $i / 2000.0}]
        lappend out [expr {sin(69 * $x) + 0.8 * sin(71 * $x + 0.5) \
            + $a * sin(67 * $x + 1.1) + $b * sin(73 * $x + 0.2)}]
    }
    return $out
}
set DT2 [expr {20e-6 / 2000}]

test im3-1.1 {the larger product over the weaker tone, either product larger} -body {
    concat [approx "lower product" [meas::im3 [twotone 0.008 0.002] $DT2 3.45e6 3.55e6] -40.0 1e-6 abs] \
        [approx "upper product" [meas::im3 [twotone 0.002 0.008] $DT2 3.45e6 3.55e6] -40.0 1e-6 abs]
} -result {}

test im3-1.2 {the tones in either order} -body {
    approx swapped [meas::im3 [twotone 0.008 0.002] $DT2 3.55e6 3.45e6] -40.0 1e-6 abs
} -result {}

test im3-2.1 {one tone twice} -body {
    meas::im3 [twotone 0.008 0.002] $DT2 3.45e6 3.45e6
} -returnCodes error -match glob -result {*both at*}

test im3-2.2 {a garbled sample} -body {
    meas::im3 [lreplace [twotone 0.008 0.002] 3 3 --] $DT2 3.45e6 3.55e6
} -returnCodes error -match glob -result {*not a number*}

# noise

test noise-1.1 {constant density: density * sqrt(bandwidth)} -body {
    set fs [logsweep 1e3 1e7 50]
    set ds [lrepeat [llength $fs] 10e-9]
    concat \
        [approx "2.2 kHz to 770 kHz" [meas::noise $fs $ds 2.2e3 7.7e5] \
             [expr {10e-9 * sqrt(7.7e5 - 2.2e3)}] 1e-9] \
        [approx "whole sweep" [meas::noise $fs $ds 1e3 1e7] \
             [expr {10e-9 * sqrt(1e7 - 1e3)}] 1e-9]
} -result {}

test noise-1.2 {1/sqrt(f) density: k * sqrt(ln(fhi/flo))} -body {
    set k 1e-6
    set fs [logsweep 1e3 1e7 100]
    set ds {}
    foreach f $fs {
        lappend ds [expr {$k / sqrt($f)}]
    }
    approx "3 MHz band" [meas::noise $fs $ds 2.5e6 4.5e6] \
        [expr {$k * sqrt(log(4.5e6 / 2.5e6))}] 1e-3
} -result {}

test noise-2.1 {band above the data} -body {
    meas::noise {1e3 1e4 1e5} {1 1 1} 2e4 2e5
} -returnCodes error -match glob -result {*outside the data*}

test noise-2.2 {band below the data} -body {
    meas::noise {1e3 1e4 1e5} {1 1 1} 5e2 2e4
} -returnCodes error -match glob -result {*outside the data*}

test noise-2.3 {flo not below fhi} -body {
    meas::noise {1e3 1e4 1e5} {1 1 1} 2e4 2e4
} -returnCodes error -match glob -result {*must be below*}

test noise-2.4 {unequal lengths} -body {
    meas::noise {1e3 1e4 1e5} {1 1} 2e3 2e4
} -returnCodes error -match glob -result {*unequal lengths*}

# phase_margin

# T(f) = A0 / ((1 + j f/p1)(1 + j f/p2)) * exp(-j 2 pi f tau)
proc loop {fs a0 p1 p2 {tau 0.0} {wrap 0}} {
    set gs {}
    set ps {}
    foreach f $fs {
        lappend gs [expr {20.0 * log10($a0) \
            - 10.0 * log10((1.0 + ($f / $p1) ** 2) * (1.0 + ($f / $p2) ** 2))}]
        set p [expr {-(atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1.0) \
            - 360.0 * $f * $tau}]
        if {$wrap} {
            set p [expr {$p - 360.0 * ceil(($p - 180.0) / 360.0)}]
        }
        lappend ps $p
    }
    list $gs $ps
}
# two-pole 0 dB crossing, closed form
proc crossing {a0 p1 p2} {
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $a0 * $a0}]
    expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}
}

set PMF [logsweep 10 1e7 50]

test pm-1.1 {two-pole loop: margin in closed form} -body {
    lassign [loop $PMF 1000 1e3 1e6] gs ps
    set fx [crossing 1000 1e3 1e6]
    set want [expr {180.0 - (atan($fx / 1e3) + atan($fx / 1e6)) * 180.0 / acos(-1.0)}]
    concat \
        [approx pm [meas::phase_margin $PMF $gs $ps] $want 0.1 abs] \
        [holds "about 52 degrees" {abs($want - 51.8) < 0.5}]
} -result {}

test pm-1.2 {a wrapped phase that passes -180 before the crossing} -body {
    # a delay adds 150 degrees of lag at the crossing, margin about -98
    set fx [crossing 1000 1e3 1e6]
    set tau [expr {150.0 / (360.0 * $fx)}]
    lassign [loop $PMF 1000 1e3 1e6 $tau 1] gs ps
    set want [expr {180.0 - (atan($fx / 1e3) + atan($fx / 1e6)) * 180.0 / acos(-1.0) - 150.0}]
    concat \
        [approx pm [meas::phase_margin $PMF $gs $ps] $want 0.2 abs] \
        [holds "the input is wrapped" {[tcl::mathfunc::max {*}$ps] <= 180.0}]
} -result {}

test pm-1.3 {a phase given 360 degrees low from the start} -body {
    lassign [loop $PMF 1000 1e3 1e6] gs ps
    set ps2 {}
    foreach p $ps {
        lappend ps2 [expr {$p - 360.0}]
    }
    set fx [crossing 1000 1e3 1e6]
    set want [expr {180.0 - (atan($fx / 1e3) + atan($fx / 1e6)) * 180.0 / acos(-1.0)}]
    approx pm [meas::phase_margin $PMF $gs $ps2] $want 0.1 abs
} -result {}

test pm-2.1 {a loop that never reaches 0 dB (starts below)} -body {
    lassign [loop $PMF 0.5 1e3 1e6] gs ps
    meas::phase_margin $PMF $gs $ps
} -returnCodes error -match glob -result {*starts at*not above 0 dB*}

test pm-2.2 {a loop that stays above 0 dB over the sweep} -body {
    lassign [loop $PMF 1e9 1e3 1e6] gs ps
    meas::phase_margin $PMF $gs $ps
} -returnCodes error -match glob -result {*never falls through 0 dB*}

test pm-2.3 {unequal lengths} -body {
    lassign [loop $PMF 1000 1e3 1e6] gs ps
    meas::phase_margin $PMF $gs [lrange $ps 1 end]
} -returnCodes error -match glob -result {*unequal lengths*}

# settle

test settle-1.1 {an overshoot settling from above} -body {
    approx settle [meas::settle {0 1 2 3 4 5} {0 2 0.5 1.2 1.05 1.0} 1.0 0.1] \
        [expr {3.0 + 2.0 / 3.0}] 1e-9
} -result {}

test settle-1.2 {settling from below} -body {
    approx settle [meas::settle {0 1 2 3 4} {0 0.5 0.7 0.95 1.0} 1.0 0.1] \
        [expr {2.0 + 0.2 / 0.25}] 1e-9
} -result {}

test settle-1.3 {never outside the band} -body {
    meas::settle {0 1 2} {1.05 0.95 1.0} 1.0 0.1
} -result 0.0

test settle-1.4 {RC step written by ngspice: tau * ln(100) to 1%} -body {
    set t [meas::read_table [file join $cases rc_tran.txt]]
    set tau [expr {1e3 * 159.155e-12}]
    approx settle [meas::settle [dict get $t time] [dict get $t v(out)] 1.0 0.01] \
        [expr {$tau * log(100.0)}] 2e-3
} -result {}

test settle-2.1 {the last sample still outside} -body {
    meas::settle {0 1 2} {0 0.5 0.8} 1.0 0.1
} -returnCodes error -match glob -result {*still outside*}

test settle-2.2 {times not increasing} -body {
    meas::settle {0 2 1} {0 0.5 1.0} 1.0 0.1
} -returnCodes error -match glob -result {*not strictly increasing*}

test settle-2.3 {a non-positive tolerance} -body {
    meas::settle {0 1 2} {0 0.5 1.0} 1.0 0
} -returnCodes error -match glob -result {*tolerance must be positive*}

# least and largest

test least-1.1 {the least value, worst first} -body {
    meas::least {tt -1.5 ss 2 ff 7}
} -result {tt -1.5}

test least-1.2 {the least value, worst last} -body {
    meas::least {tt 7 ss 2 ff -1.5}
} -result {ff -1.5}

test largest-1.1 {the largest value, worst first} -body {
    meas::largest {tt 7 ss 2 ff -1.5}
} -result {tt 7.0}

test largest-1.2 {the largest value, worst last} -body {
    meas::largest {tt -1.5 ss 2 ff 7}
} -result {ff 7.0}

test least-2.1 {an empty dict} -body {
    meas::least {}
} -returnCodes error -match glob -result {*empty dict*}

test largest-2.1 {an empty dict} -body {
    meas::largest {}
} -returnCodes error -match glob -result {*empty dict*}

test least-2.2 {a non-numeric value} -body {
    meas::least {tt 1 ss fail}
} -returnCodes error -match glob -result {*"fail" is not a number*}

test largest-2.2 {a NaN value} -body {
    meas::largest {tt 1 ss nan}
} -returnCodes error -match glob -result {*not a finite number*}

test largest-2.3 {not a dict} -body {
    meas::largest {tt 1 ss}
} -returnCodes error -match glob -result {*not a dict*}

# db

test db-1.1 {20 log10 |x|} -body {
    concat \
        [approx "db 10" [meas::db 10] 20.0 1e-12 abs] \
        [approx "db -0.1" [meas::db -0.1] -20.0 1e-12 abs] \
        [approx "db 2" [meas::db 2] 6.0206 1e-4 abs]
} -result {}

test db-2.1 {db of 0} -body {
    meas::db 0
} -returnCodes error -match glob -result {*is 0*}

test db-2.2 {db of a word} -body {
    meas::db loud
} -returnCodes error -match glob -result {*not a number*}

# read_table

test read_table-1.1 {an AC table written by ngspice (tests/cases/rc_table.sp)} -body {
    set t [meas::read_table [file join $cases rc_ac.txt]]
    set f [dict get $t frequency]
    concat \
        [holds names {[dict keys $t] eq {frequency vdb(out) vp(out)}}] \
        [holds rows {[llength $f] == 81 && [llength [dict get $t vdb(out)]] == 81 \
                     && [llength [dict get $t vp(out)]] == 81}] \
        [approx "first f" [lindex $f 0] 1e4 1e-12] \
        [approx "last f" [lindex $f end] 1e8 1e-9] \
        [approx "vdb at the 1 MHz corner" [meas::at $f [dict get $t vdb(out)] 1e6] -3.0103 0.01 abs] \
        [approx "vp at the corner (radians)" [meas::at $f [dict get $t vp(out)] 1e6] \
             [expr {-acos(-1.0) / 4.0}] 0.01 abs]
} -result {}

test read_table-1.2 {a transient table; names are lower-cased (V(OUT) in the deck)} -body {
    set t [meas::read_table [file join $cases rc_tran.txt]]
    set tau [expr {1e3 * 159.155e-12}]
    concat \
        [holds names {[dict keys $t] eq {time v(out)}}] \
        [holds rows {[llength [dict get $t time]] == 1023}] \
        [approx "last v" [lindex [dict get $t v(out)] end] \
             [expr {1.0 - exp(-2e-6 / $tau)}] 1e-4 abs]
} -result {}

test read_table-2.1 {a non-numeric token} -body {
    meas::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*line 4 column 2: "-4.5x67103378e-04" is not a number*}

test read_table-2.2 {a short row} -body {
    meas::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 columns, expected 3*}

test read_table-2.3 {an empty file} -body {
    meas::read_table [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {*is empty*}

test read_table-2.4 {a missing file} -body {
    meas::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no such file*}

test read_table-2.5 {a nan token} -body {
    meas::read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result {*"nan" is not a number*}

test read_table-2.6 {an infinite value} -body {
    meas::read_table [file join $cases table_inf.txt]
} -returnCodes error -match glob -result {*"1.0e+999" is not a finite number*}

test read_table-2.7 {a header and no data rows} -body {
    meas::read_table [file join $cases table_header_only.txt]
} -returnCodes error -match glob -result {*no data rows*}

test read_table-2.8 {no header line (wr_vecnames not set)} -body {
    meas::read_table [file join $cases table_no_header.txt]
} -returnCodes error -match glob -result {*wr_vecnames*}

test read_table-2.9 {a complex vector written by ngspice: the same name twice} -body {
    meas::read_table [file join $cases rc_complex.txt]
} -returnCodes error -match glob -result {*"v(out)" appears twice*}

test read_table-2.10 {a blank line inside the table} -body {
    meas::read_table [file join $cases table_blank_inside.txt]
} -returnCodes error -match glob -result {*line 4 is blank inside the table*}

test read_table-2.11 {a folder, not a file} -body {
    meas::read_table $cases
} -returnCodes error -match glob -result {*not a regular file*}

# window and excursion

test window-1.1 {samples in a half-open window, ends at grid points} -body {
    set times {0.0 1e-6 2e-6 3e-6 4e-6 5e-6}
    meas::window $times {10 11 12 13 14 15} 1e-6 4e-6
} -result {11.0 12.0 13.0}

test window-1.2 {an edge rounded just below the grid point still counts} -body {
    meas::window {0.0 0.99999999999e-6 2e-6 3e-6} {5 6 7 8} 1e-6 3e-6
} -result {6.0 7.0}

test window-2.1 {a window that holds fewer than two samples} -body {
    meas::window {0.0 1e-6 2e-6} {1 2 3} 5e-6 6e-6
} -returnCodes error -match glob -result {*fewer than two samples*}

test window-2.2 {an empty window} -body {
    meas::window {0.0 1e-6 2e-6} {1 2 3} 2e-6 1e-6
} -returnCodes error -match glob -result {*is empty*}

test uniform-1.1 {uneven samples on a 1 us grid up to the last time, every column} -body {
    set table {time {0.0 0.5e-6 2.5e-6 3.2e-6} a {0.0 1.0 5.0 8.5} b {4.0 4.0 0.0 7.0}}
    set grid [meas::uniform $table 1e-6]
    lmap name {time a b} {lmap v [dict get $grid $name] {format %.4g $v}}
} -result {{0 1e-06 2e-06 3e-06} {0 2 4 7.5} {4 3 1 5}}

test uniform-1.2 {a grid point just past the last time by rounding is kept} -body {
    lmap v [dict get [meas::uniform {time {0.0 1e-6 2.9999999999e-6} a {1 2 3}} 1e-6] a] {format %.6g $v}
} -result {1 2 2.5 3}

test uniform-2.1 {a table without a time column} -body {
    meas::uniform {a {1 2 3}} 1e-6
} -returnCodes error -errorCode {ASHTUNE MEAS INPUT} -match glob -result {*no time column*}

test uniform-2.2 {a step of zero} -body {
    meas::uniform {time {0 1 2} a {1 2 3}} 0
} -returnCodes error -match glob -result {*step must be positive*}

test uniform-2.3 {a time that goes back} -body {
    meas::uniform {time {0 2e-6 1e-6} a {1 2 3}} 1e-6
} -returnCodes error -match glob -result {*not strictly increasing*}

test uniform-2.4 {a column shorter than the time} -body {
    meas::uniform {time {0 1e-6 2e-6} a {1 2}} 1e-6
} -returnCodes error -match glob -result {*unequal lengths*}

test excursion-1.1 {whole cycles of a sine of 0.3 on an offset of 2} -body {
    set values {}
    for {set i 0} {$i < 40} {incr i} {
        lappend values [expr {2.0 + 0.3 * sin(2 * 3.14159265358979 * $i / 40)}]
    }
    approx excursion [meas::excursion $values] 0.3 1e-9
} -result {}

test excursion-1.2 {the largest distance is below the mean, either order} -body {
    concat [approx first [meas::excursion {1.0 1.0 1.0 -3.0}] 3.0 1e-12] \
        [approx last [meas::excursion {-3.0 1.0 1.0 1.0}] 3.0 1e-12]
} -result {}

test excursion-2.1 {a garbled value} -body {
    meas::excursion {1.0 x 2.0}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
