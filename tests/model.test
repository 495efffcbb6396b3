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

# phasor

test phasor-1.1 {a sine of 0.7 at phase 0.3 gives 0.7 (sin 0.3, -cos 0.3)} -body {
    set pi 3.14159265358979323846
    set record {}
    for {set i 0} {$i < 640} {incr i} {
        lappend record [expr {0.7 * sin(2.0 * $pi * $i / 64.0 + 0.3)}]
    }
    lassign [meas::phasor $record [expr {1.0 / 64e6}] 1e6] re im
    concat [approx re $re [expr {0.7 * sin(0.3)}] 1e-9] [approx im $im [expr {-0.7 * cos(0.3)}] 1e-9]
} -result {}

# odd terms of a dc transfer

# a sweep of count steps each side of zero over +/- top, through a transfer given as an expression of v
proc sweep {top count transfer} {
    set voltages {}
    set values {}
    for {set k -$count} {$k <= $count} {incr k} {
        set v [expr {$top * $k / double($count)}]
        lappend voltages $v
        lappend values [expr $transfer]
    }
    return [list $voltages $values]
}

proc terms {fit want {tol 1e-6}} {
    set misses {}
    foreach key {c1 c3 c5 c7} value $want {
        if {$value == 0.0} {
            lappend misses {*}[approx $key [dict get $fit $key] 0.0 $tol abs]
        } else {
            lappend misses {*}[approx $key [dict get $fit $key] $value $tol]
        }
    }
    return $misses
}

set POLY {2.5e-4 * $v - 1.2e-3 * $v ** 3 + 4e-3 * $v ** 5 - 6e-3 * $v ** 7}

test odd_fit-1.1 {a seventh-order polynomial comes back term by term} -body {
    lassign [sweep 0.4 80 $POLY] voltages values
    terms [model::odd_fit $voltages $values 0.4 0.1] {2.5e-4 -1.2e-3 4e-3 -6e-3}
} -result {}

test odd_fit-1.2 {every sign reversed comes back reversed} -body {
    lassign [sweep 0.4 80 {-2.5e-4 * $v + 1.2e-3 * $v ** 3 - 4e-3 * $v ** 5 + 6e-3 * $v ** 7}] voltages values
    terms [model::odd_fit $voltages $values 0.4 0.1] {-2.5e-4 1.2e-3 -4e-3 6e-3}
} -result {}

test odd_fit-1.3 {an offset and even terms do not leak into the odd terms} -body {
    lassign [sweep 0.4 80 "3e-6 + 5e-4 * \$v ** 2 - 2e-3 * \$v ** 4 + 1e-3 * \$v ** 6 + $POLY"] voltages values
    terms [model::odd_fit $voltages $values 0.4 0.1] {2.5e-4 -1.2e-3 4e-3 -6e-3}
} -result {}

# a pair that steers its whole tail: 100 uA tanh(v / 0.1 V) has gm 1 mS and a cubic of
# -1e-4 / (3 * 0.1^3) A/V3. Over +/- 0.2 V a single fit (inner at the range) returns a
# cubic 17% short, while the inner quarter gets it and leaves 2.8% of the largest
# current to the fifth and seventh terms.
test odd_fit-1.4 {the small-signal cubic of a saturating pair, where a single fit misses it} -body {
    lassign [sweep 0.2 80 {1e-4 * tanh($v / 0.1)}] voltages values
    set inner [model::odd_fit $voltages $values 0.2 0.05]
    set single [model::odd_fit $voltages $values 0.2 0.2]
    set cubic [expr {-1e-4 / (3.0 * 0.1 ** 3)}]
    concat [approx gm [dict get $inner c1] 1e-3 1e-4] [approx g3 [dict get $inner c3] $cubic 0.005] \
        [approx residual [dict get $inner residual] 0.028 0.05] \
        [expr {abs([dict get $single c3] / $cubic - 1.0) > 0.1 ? {} : "single fit c3 [dict get $single c3]"}]
} -result {}

test odd_fit-1.5 {points beyond the range are left out} -body {
    lassign [sweep 0.5 100 "abs(\$v) > 0.4 ? 1.0 : $POLY"] voltages values
    terms [model::odd_fit $voltages $values 0.4 0.1] {2.5e-4 -1.2e-3 4e-3 -6e-3}
} -result {}

test odd_fit-1.6 {the residual is the largest error over the largest odd value} -body {
    lassign [sweep 0.4 80 {$v + 20.0 * $v ** 9}] voltages values
    set fit [model::odd_fit $voltages $values 0.4 0.1]
    set error 0.0
    foreach v $voltages y $values {
        set fitted [expr {[dict get $fit c1] * $v + [dict get $fit c3] * $v ** 3 \
            + [dict get $fit c5] * $v ** 5 + [dict get $fit c7] * $v ** 7}]
        set error [expr {max($error, abs($fitted - $y))}]
    }
    approx residual [dict get $fit residual] [expr {$error / (0.4 + 20.0 * 0.4 ** 9)}] 1e-9
} -result {}

test odd_fit-2.1 {a garbled value} -body {
    lassign [sweep 0.4 80 $POLY] voltages values
    model::odd_fit $voltages [lreplace $values 7 7 1.0.0] 0.4 0.1
} -returnCodes error -match glob -result {*not a number*}

test odd_fit-2.2 {too few points} -body {
    lassign [sweep 0.4 4 $POLY] voltages values
    model::odd_fit $voltages $values 0.4 0.1
} -returnCodes error -match glob -result {*needs 8 and 6*}

test odd_fit-2.3 {a sweep that stops short of the range} -body {
    lassign [sweep 0.3 80 $POLY] voltages values
    model::odd_fit $voltages $values 0.4 0.1
} -returnCodes error -match glob -result {*does not reach*}

test odd_fit-2.4 {a sweep that is not symmetric about zero} -body {
    lassign [sweep 0.4 80 $POLY] voltages values
    model::odd_fit [lreplace $voltages 100 100 0.1013] $values 0.4 0.1
} -returnCodes error -match glob -result {*no mirror*}

test odd_fit-2.5 {an inner range beyond the range} -body {
    lassign [sweep 0.4 80 $POLY] voltages values
    model::odd_fit $voltages $values 0.4 0.5
} -returnCodes error -match glob -result {*at most at the range*}

test odd_fit-2.6 {more values than voltages} -body {
    lassign [sweep 0.4 80 $POLY] voltages values
    model::odd_fit $voltages [linsert $values 0 0.0] 0.4 0.1
} -returnCodes error -match glob -result {*unequal lengths*}

test odd_fit-2.7 {voltages out of order} -body {
    lassign [sweep 0.4 80 $POLY] voltages values
    model::odd_fit [lreverse $voltages] $values 0.4 0.1
} -returnCodes error -match glob -result {*strictly increasing*}

# share of the fitted range

test reach-1.1 {the block nearest its range, in either order} -body {
    set ranges {cell6 0.5 cell2 0.5 follower 1.0}
    list [model::reach {cell6 0.25 cell2 0.4375 follower 0.375} $ranges] \
        [model::reach {follower 0.375 cell2 0.4375 cell6 0.25} $ranges]
} -result {{cell2 0.875} {cell2 0.875}}

test reach-1.2 {a larger swing against a larger range comes second} -body {
    set ranges {cell6 0.5 follower 1.0}
    list [model::reach {cell6 0.375 follower 0.875} $ranges] [model::reach {follower 0.625 cell6 0.375} $ranges]
} -result {{follower 0.875} {cell6 0.75}}

test reach-2.1 {a block without a fitted range} -body {
    model::reach {cell6 0.3 cell9 0.1} {cell6 0.4}
} -returnCodes error -match glob -result {*no fitted range for cell9*}

test reach-2.2 {a garbled swing} -body {
    model::reach {cell6 0.3x} {cell6 0.4}
} -returnCodes error -match glob -result {*not a number*}

# level search

# a figure of the level and a reach of the level, recording the highest reach probed
proc law {figure reach level} {
    global probed
    set l $level
    set share [expr $reach]
    set probed [expr {max($probed, $share)}]
    return [list [expr $figure] $share]
}
set IM3 {-60.0 + 40.0 * log10($l / 0.1)}

test level_search-1.1 {im3 rising as the square of the level reaches -40 dBc at 316 mV} -body {
    set probed 0.0
    lassign [model::level_search [list law $IM3 {$l / 2.0}] -40.0 0.01 40.0 0.01] level result
    concat [approx level $level [expr {0.1 * sqrt(10.0)}] 0.001] [approx im3 [lindex $result 0] -40.0 0.01 abs]
} -result {}

test level_search-1.2 {10 log10(1 + (L / 0.4)^2) of compression reaches 1 dB at 204 mV} -body {
    set probed 0.0
    lassign [model::level_search [list law {10.0 * log10(1.0 + ($l / 0.4) ** 2)} {$l}] 1.0 0.1 3.0 0.01] level
    approx level $level [expr {0.4 * sqrt(10.0 ** 0.1 - 1.0)}] 0.005
} -result {}

test level_search-1.3 {a gain that expands before it compresses} -body {
    set probed 0.0
    lassign [model::level_search [list law {-0.3 * ($l / 0.1) ** 2 + 0.2 * ($l / 0.1) ** 4} {$l}] \
        1.0 0.05 3.0 0.01] level
    approx level $level [expr {0.1 * sqrt((0.3 + sqrt(0.09 + 0.8)) / 0.4)}] 0.005
} -result {}

test level_search-1.4 {a start above the target is searched downward} -body {
    set probed 0.0
    lassign [model::level_search [list law $IM3 {$l / 2.0}] -40.0 1.0 40.0 0.01] level
    approx level $level [expr {0.1 * sqrt(10.0)}] 0.001
} -result {}

test level_search-1.5 {a target just inside the fitted range is found without leaving it} -body {
    set probed 0.0
    lassign [model::level_search [list law $IM3 {$l / 0.33}] -40.0 0.01 40.0 0.01] level
    concat [approx level $level [expr {0.1 * sqrt(10.0)}] 0.001] \
        [expr {$probed <= 1.0 ? {} : "probed a reach of $probed"}]
} -result {}

test level_search-1.6 {a swing that grows slower than the level does not stop the search early} -body {
    set probed 0.0
    lassign [model::level_search [list law $IM3 {($l / 0.33) ** 0.8}] -40.0 0.01 40.0 0.01] level
    concat [approx level $level [expr {0.1 * sqrt(10.0)}] 0.001] \
        [expr {$probed <= 1.0 ? {} : "probed a reach of $probed"}]
} -result {}

test level_search-2.1 {im3 that reaches -40 dBc only beyond the fitted range fails, inside it} -body {
    set probed 0.0
    list [catch {model::level_search [list law $IM3 {$l / 0.2}] -40.0 0.01 40.0 0.01} message] \
        [string match {*edge of the fitted range*} $message] $::errorCode [expr {$probed <= 1.0}]
} -result {1 1 {ASHTUNE MODEL NOTFOUND} 1}

test level_search-2.2 {a reach that grows faster than the level, target beyond the range} -body {
    set probed 0.0
    model::level_search [list law $IM3 {($l / 0.2) ** 2}] -40.0 0.01 40.0 0.01
} -returnCodes error -errorCode {ASHTUNE MODEL NOTFOUND} -match glob -result {*fitted range*}

test level_search-2.3 {a figure that never rises} -body {
    set probed 0.0
    model::level_search [list law {-50.0} {1e-6 * $l}] -40.0 0.01 40.0 0.01
} -returnCodes error -errorCode {ASHTUNE MODEL NOTFOUND} -match glob -result {*}

test level_search-2.4 {a garbled figure} -body {
    model::level_search {apply {{level} {list -4x0 0.5}}} -40.0 0.01 40.0 0.01
} -returnCodes error -match glob -result {*not a number*}

test level_search-2.5 {a measure that returns no reach} -body {
    model::level_search {apply {{level} {list -45.0}}} -40.0 0.01 40.0 0.01
} -returnCodes error -match glob -result {*not {figure reach ...}*}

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

# model card

test card-1.1 {one line with every parameter} -body {
    model::card cell6 gm_cell {gm 2.5e-4 g3 -1.5e-3}
} -result {.model cell6 gm_cell gm=0.00025 g3=-0.0015}

test card-2.1 {a parameter that is not a number} -body {
    model::card cell6 gm_cell {gm NaN}
} -returnCodes error -match glob -result {*not a finite number*}

# term extraction on ideal stand-in cells, through ngspice

# the runs get a scratch folder and start-up file, the stand-ins for the netlist and
# a header with the supply only, so that they need neither the PDK nor HOME
set standins [file join $here cases model]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    ashtune-model-test-[pid]-[clock clicks]]
file mkdir $scratch
set f [open [file join $scratch .spiceinit] w]
puts $f "set num_threads=1"
close $f
set saved {}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SPICE_USERINIT_DIR} {
    if {[info exists env($name)]} {
        dict set saved $name $env($name)
    }
}
array set env [list SIGNOFF_DIR $scratch SIGNOFF_HEADER [file join $standins header.spice] \
    SIGNOFF_NETLIST [file join $standins cells.spice] SIGNOFF_TEMP 27 SPICE_USERINIT_DIR $scratch]
source [file join [file dirname $here] benches blocks.tcl]

# terms of the stand-in gm_core of size n and its dda
proc standin {n} {
    set gamma [expr {(100e-6 + 2.0 * 50e-9) / 40e-6}]
    return [dict create gm [expr {$n * 40e-6}] cm [expr {$n * 4e-15}] go [expr {$n * 50e-9}] \
        cout [expr {$n * 2.5e-15}] cin [expr {$n * 4e-15}] vcm 1.05 gamma $gamma]
}

proc compare {got want tol} {
    set misses {}
    dict for {key value} $want {
        lappend misses {*}[approx $key [dict get $got $key] $value $tol]
    }
    return $misses
}

test cell_terms-1.1 {every term of a stand-in cell of size 6, cm positive} -body {
    lassign [block::cell_terms standin 10e-6 6] terms dda
    concat [compare $terms [standin 6] 0.01] [approx fcorner [dict get $terms fcorner] 0.0 1.0 abs] \
        [approx dda $dda 20e-15 0.01]
} -result {}

test level-1.1 {the stand-in's free outputs sit on its output resistors at 0 V, 1.05 V under vcm} -body {
    approx shift [block::level standin 10e-6 6] -1.05 1e-3
} -result {}

test cell_terms-1.3 {a level shift of the inputs and outputs leaves the linear stand-in's terms} -body {
    lassign [block::cell_terms shifted 10e-6 6 {0.02 0.02}] terms
    compare $terms [dict replace [standin 6] vcm 1.05] 0.01
} -result {}

test cell_terms-1.2 {size 1 gives a sixth of every term of size 6} -body {
    lassign [block::cell_terms standin 10e-6 1] terms
    compare $terms [standin 1] 0.01
} -result {}

test follower_terms-1.1 {gain, output resistance and input capacitance of the stand-in follower} -body {
    compare [block::follower_terms standin 10e-6] {a1 0.9 rout 1500.0 cin 30e-15 vcm 0.945} 0.01
} -result {}

# the fifth and seventh terms are held to their part of the output at the range,
# 1e-6 of the linear current for the cell and 3e-4 of the linear output for the
# follower, whose sweep settles to about 1 uV
test odd_terms-1.1 {the cubic of the stand-in cell from its dc sweep, its even term left out} -body {
    lassign [block::odd_terms cell6_standin_dc [list block::cell 10e-6 6] "i(vholdp) - i(vholdn)" 0.4] \
        g3 g5 g7
    concat [approx g3 $g3 [expr {6 * -60e-6}] 1e-3] [approx g5 [expr {$g5 * 0.4 ** 5}] 0.0 1e-10 abs] \
        [approx g7 [expr {$g7 * 0.4 ** 7}] 0.0 1e-10 abs]
} -result {}

test odd_terms-1.2 {the cubic of the stand-in follower} -body {
    lassign [block::odd_terms follower_standin_dc [list block::follower 10e-6] "v(outp) - v(outn)" 0.8] \
        a3 a5 a7
    concat [approx a3 $a3 -0.05 1e-3] [approx a5 [expr {$a5 * 0.8 ** 5}] 0.0 2e-4 abs] \
        [approx a7 [expr {$a7 * 0.8 ** 7}] 0.0 2e-4 abs]
} -result {}

file delete -force $scratch
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SPICE_USERINIT_DIR} {
    if {[dict exists $saved $name]} {
        set env($name) [dict get $saved $name]
    } else {
        unset env($name)
    }
}
cleanupTests
