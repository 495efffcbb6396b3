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

# output of a cell y = gm v + g3 v^3 + g5 v^5 for v = amplitude sin(w t + phase), 10 cycles
proc cellrecord {gm g3 g5 amplitude phase {sign 1}} {
    set pi 3.14159265358979323846
    set out {}
    for {set i 0} {$i < 640} {incr i} {
        set v [expr {$amplitude * sin(2.0 * $pi * $i / 64.0 + $phase)}]
        lappend out [expr {$sign * ($gm * $v + $g3 * $v ** 3 + $g5 * $v ** 5)}]
    }
    return $out
}
set F 1e6
set DT [expr {1.0 / (64 * $F)}]

# terms of one cell from its records at 100 and 200 mV
proc terms {gm g3 g5 {phase 0.4} {sign 1}} {
    global F DT
    set thirds {}
    foreach amplitude {0.1 0.2} {
        lassign [model::third [cellrecord $gm $g3 $g5 $amplitude $phase $sign] $DT $F] a1 a3
        lappend thirds $a3
    }
    return [model::odd_terms {0.1 0.2} $thirds]
}

# phasor

test phasor-1.1 {a sine of 0.7 at phase 0.3 gives 0.7 (sin 0.3, -cos 0.3)} -body {
    set record [cellrecord 0.7 0 0 1.0 0.3]
    lassign [meas::phasor $record $DT $F] re im
    concat [approx re $re [expr {0.7 * sin(0.3)}] 1e-9] [approx im $im [expr {-0.7 * cos(0.3)}] 1e-9]
} -result {}

# signed third harmonic

test third-1.1 {a compressive cubic gives a positive third, amplitude g3 A^3 / 4} -body {
    lassign [model::third [cellrecord 250e-6 -2e-3 0 0.1 0.4] $DT $F] a1 a3
    concat [approx fundamental $a1 [expr {250e-6 * 0.1 - 0.75 * 2e-3 * 1e-3}] 1e-9] \
        [approx third $a3 [expr {2e-3 * 1e-3 / 4.0}] 1e-9]
} -result {}

test third-1.2 {an expansive cubic gives a negative third} -body {
    lassign [model::third [cellrecord 250e-6 2e-3 0 0.1 1.3] $DT $F] a1 a3
    approx third $a3 [expr {-2e-3 * 1e-3 / 4.0}] 1e-9
} -result {}

test third-2.1 {a third harmonic in quadrature gives no sign} -body {
    set pi 3.14159265358979323846
    set record {}
    for {set i 0} {$i < 640} {incr i} {
        set x [expr {2.0 * $pi * $i / 64.0}]
        lappend record [expr {sin($x) + 0.01 * cos(3.0 * $x)}]
    }
    model::third $record $DT $F
} -returnCodes error -match glob -result {*quadrature*}

test third-2.2 {a record with no fundamental} -body {
    model::third [lrepeat 640 0.0] $DT $F
} -returnCodes error -match glob -result {*no fundamental*}

test third-2.3 {a garbled sample} -body {
    model::third [lreplace [cellrecord 250e-6 -2e-3 0 0.1 0.4] 7 7 1.0.0] $DT $F
} -returnCodes error -match glob -result {*not a number*}

# odd terms from two amplitudes

test odd-1.1 {g3 and g5 of a known cell come back, phase shifted} -body {
    lassign [terms 250e-6 -1.5e-3 2e-2] g3 g5
    concat [approx g3 $g3 -1.5e-3 1e-6] [approx g5 $g5 2e-2 1e-5]
} -result {}

test odd-1.2 {signs opposite to odd-1.1 come back opposite} -body {
    lassign [terms 250e-6 1.5e-3 -2e-2 2.1] g3 g5
    concat [approx g3 $g3 1.5e-3 1e-6] [approx g5 $g5 -2e-2 1e-5]
} -result {}

test odd-1.3 {an inverted record gives the same terms against its own gm} -body {
    lassign [terms 250e-6 -1.5e-3 2e-2 0.4 -1] g3 g5
    concat [approx g3 $g3 -1.5e-3 1e-6] [approx g5 $g5 2e-2 1e-5]
} -result {}

test odd-1.4 {the two amplitudes in either order} -body {
    set a [model::odd_terms {0.1 0.2} {3e-7 2e-6}]
    set b [model::odd_terms {0.2 0.1} {2e-6 3e-7}]
    concat [approx g3 [lindex $b 0] [lindex $a 0] 1e-12] [approx g5 [lindex $b 1] [lindex $a 1] 1e-12]
} -result {}

test odd-2.1 {equal amplitudes} -body {
    model::odd_terms {0.1 0.1} {3e-7 3e-7}
} -returnCodes error -match glob -result {*unequal*}

test odd-2.2 {one harmonic only} -body {
    model::odd_terms {0.1 0.2} {3e-7}
} -returnCodes error -match glob -result {*two harmonics*}

test odd-2.3 {a garbled harmonic} -body {
    model::odd_terms {0.1 0.2} {3e-7 x}
} -returnCodes error -match glob -result {*not a number*}

# capacitance and conductance over a band

test capacitance-1.1 {2 pF from w C between 3 and 4 MHz, the rest of the sweep ignored} -body {
    set fs {}
    set ims {}
    foreach f {1e4 1e6 3e6 3.25e6 3.5e6 3.75e6 4e6 8e6} {
        lappend fs $f
        lappend ims [expr {$f < 2e6 || $f > 5e6 ? 1.0 : 2.0 * 3.14159265358979 * $f * 2e-12}]
    }
    approx capacitance [model::capacitance $fs $ims 3e6 4e6] 2e-12 1e-9
} -result {}

test conductance-1.1 {mean of the real part in the band} -body {
    approx conductance [model::conductance {1e4 3e6 3.5e6 4e6 9e6} {1 2e-6 3e-6 4e-6 1} 3e6 4e6] 3e-6 1e-12
} -result {}

test capacitance-2.1 {one point in the band} -body {
    model::capacitance {1e4 3.5e6 9e6} {0 1e-4 0} 3e6 4e6
} -returnCodes error -match glob -result {*fewer than 2 points*}

test capacitance-2.2 {a band turned round} -body {
    model::capacitance {1e4 3.5e6 9e6} {0 1e-4 0} 4e6 3e6
} -returnCodes error -match glob -result {*empty*}

test conductance-2.1 {unequal lengths} -body {
    model::conductance {3e6 3.5e6 4e6} {1e-6 1e-6} 3e6 4e6
} -returnCodes error -match glob -result {*unequal lengths*}

# noise terms

proc density {gamma gm temperature corner} {
    set fs {}
    set ds {}
    foreach f {1e3 1e4 1e5 1e6 3.5e6 1e7} {
        lappend fs $f
        lappend ds [expr {sqrt(4.0 * 1.380649e-23 * $temperature * $gamma * $gm * (1.0 + $corner / $f))}]
    }
    return [list $fs $ds]
}

test noise_terms-1.1 {gamma 2.5 and a 100 kHz corner at 398 K come back} -body {
    lassign [density 2.5 250e-6 398.15 1e5] fs ds
    lassign [model::noise_terms $fs $ds 250e-6 398.15 1e4 3.5e6] gamma corner
    concat [approx gamma $gamma 2.5 1e-9] [approx corner $corner 1e5 1e-9]
} -result {}

test noise_terms-1.2 {a white density has no corner} -body {
    lassign [density 1.2 1e-3 300.15 0] fs ds
    lassign [model::noise_terms $fs $ds 1e-3 300.15 1e4 3.5e6] gamma corner
    concat [approx gamma $gamma 1.2 1e-9] [approx corner $corner 0 1e-6 abs]
} -result {}

test noise_terms-2.1 {a density that rises with frequency} -body {
    model::noise_terms {1e4 1e6 3.5e6} {1e-12 2e-12 3e-12} 250e-6 300 1e4 3.5e6
} -returnCodes error -match glob -result {*rises with frequency*}

test noise_terms-2.2 {frequencies turned round} -body {
    lassign [density 2.5 250e-6 300 1e5] fs ds
    model::noise_terms $fs $ds 250e-6 300 3.5e6 1e4
} -returnCodes error -match glob -result {*must lie below*}

test noise_terms-2.3 {a missing temperature} -body {
    lassign [density 2.5 250e-6 300 1e5] fs ds
    model::noise_terms $fs $ds 250e-6 {} 1e4 3.5e6
} -returnCodes error -match glob -result {*not a number*}

# levels of a scan

test distortion_level-1.1 {a cubic rising 2 dB per dB from -60 dBc at 100 mV reaches -40 dBc at 316 mV} -body {
    set rows {}
    foreach level {0.1 0.2 0.4 0.8} {
        lappend rows [list $level [expr {-60.0 + 40.0 * log10($level / 0.1)}] [expr {0.9 * $level}]]
    }
    approx level [model::distortion_level $rows -40.0] [expr {0.1 * sqrt(10.0)}] 1e-9
} -result {}

test distortion_level-1.2 {the first of two crossings} -body {
    set rows {{0.1 -60 0.1} {0.2 -30 0.2} {0.4 -50 0.3} {0.8 -30 0.4}}
    approx level [model::distortion_level $rows -40.0] [expr {0.1 * 2.0 ** (2.0 / 3.0)}] 1e-9
} -result {}

test distortion_level-2.1 {hd3 that stays below the target is not found} -body {
    model::distortion_level {{0.1 -60 0.1} {0.8 -49 0.2}} -40.0
} -returnCodes error -errorCode {ASHTUNE MEAS NOTFOUND} -match glob -result {*not bracketed*}

test distortion_level-2.2 {levels falling} -body {
    model::distortion_level {{0.2 -60 0.1} {0.1 -30 0.2}} -40.0
} -returnCodes error -match glob -result {*strictly increasing*}

test distortion_level-2.3 {a row without its output} -body {
    model::distortion_level {{0.1 -60 0.1} {0.2 -30}} -40.0
} -returnCodes error -match glob -result {*is not {level hd3 output}*}

test compression_level-1.1 {flat to 200 mV, 2 dB down at 400 mV, 1 dB at 283 mV} -body {
    set rows [list {0.1 -60 0.1} {0.2 -50 0.2} [list 0.4 -45 [expr {0.4 * 10.0 ** (-0.1)}]]]
    approx level [model::compression_level $rows 1.0] [expr {0.2 * sqrt(2.0)}] 1e-9
} -result {}

test compression_level-1.2 {gain counted from the lowest level, not from unity} -body {
    set rows [list {0.1 -60 0.05} {0.2 -50 0.1} [list 0.4 -45 [expr {0.2 * 10.0 ** (-0.1)}]]]
    approx level [model::compression_level $rows 1.0] [expr {0.2 * sqrt(2.0)}] 1e-9
} -result {}

test compression_level-2.1 {an expanding gain is not compression} -body {
    model::compression_level {{0.1 -60 0.1} {0.2 -50 0.25}} 1.0
} -returnCodes error -errorCode {ASHTUNE MEAS NOTFOUND} -match glob -result {*not bracketed*}

test compression_level-2.2 {a garbled output} -body {
    model::compression_level {{0.1 -60 0.1} {0.2 -50 x}} 1.0
} -returnCodes error -match glob -result {*not a number*}

# model card

test card-1.1 {one line with every parameter} -body {
    model::card cell6 gm_cell {gm 2.5e-4 g3 -1.5e-3}
} -result {.model cell6 gm_cell gm=0.00025 g3=-0.0015}

test card-2.1 {a parameter that is not a number} -body {
    model::card cell6 gm_cell {gm NaN}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
