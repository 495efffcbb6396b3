package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches blocking.tcl]

# times and samples at 5 ns over 22 us of a 3.5 MHz carrier, a blocker and an envelope
proc record {carrier blocker growth {frequency 1.8e6}} {
    set times {}
    set samples {}
    for {set i 0} {$i <= 5200} {incr i} {
        set t [expr {$i * 5e-9}]
        set envelope [expr {1.0 + $growth * $i / 5200.0}]
        lappend times $t
        lappend samples [expr {$envelope * $carrier * sin(2 * 3.14159265358979 * 3.5e6 * $t + 0.3)
            + $blocker * sin(2 * 3.14159265358979 * $frequency * $t)}]
    }
    return [list $times $samples]
}

proc carrier {record {frequency 1.8e6}} {
    lassign $record times samples
    lassign [blocker::phasor $times $samples 5e-9 3.5e6 [list 3.5e6 $frequency]] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc level {value} {
    format %.3f $value
}

test onset-1.1 {third-order desense crosses 1 dB between two levels} -body {
    level [blocking::onset {100 200 300} {-0.16 -0.64 -1.44} 1.0]
} -result 250.000

test onset-1.2 {twice the loss is reached at a higher level} -body {
    list [level [blocking::onset {100 200 300} {-0.5 -2.0 -4.5} 1.0]] \
        [level [blocking::onset {100 200 300} {-0.5 -2.0 -4.5} 2.0]]
} -result {141.421 200.000}

test onset-1.3 {a loss beyond 1 dB at the lowest level is interpolated from the reference} -body {
    level [blocking::onset {100 200} {-4.0 -16.0} 1.0]
} -result 50.000

test onset-1.4 {the first crossing counts, not a deeper one later} -body {
    list [level [blocking::onset {200 300 400 500} {-0.64 -1.44 -0.64 -2.56} 1.0]] \
        [level [blocking::onset {200 300 400 500} {-0.64 -0.81 -2.56 -1.44} 1.0]]
} -result {250.000 312.410}

test onset-2.1 {a gain that rises is no desense} -body {
    blocking::onset {100 200 300} {0.16 0.64 1.44} 1.0
} -returnCodes error -errorCode {BLOCKING NOTREACHED} -match glob -result {*at most -0.160 dB (at 100) up to 300*}

test onset-2.2 {1 dB not reached within the levels} -body {
    blocking::onset {100 200 500} {-0.2 -0.5 -0.9} 1.0
} -returnCodes error -errorCode {BLOCKING NOTREACHED} -match glob -result {*at most 0.900 dB (at 500) up to 500, not 1 dB*}

test onset-3.1 {unequal lengths} -body {
    blocking::onset {100 200 300} {-0.5 -2.0} 1.0
} -returnCodes error -match glob -result {*3 levels against 2 changes*}

test onset-3.2 {a garbled change} -body {
    blocking::onset {100 200} {-0.5 -2,0} 1.0
} -returnCodes error -match glob -result {*"-2,0" is not a number*}

test onset-3.3 {NaN as a change} -body {
    blocking::onset {100 200} {NaN -2.0} 1.0
} -returnCodes error -match glob -result {*"NaN" is not a number*}

test onset-3.4 {levels out of order} -body {
    blocking::onset {200 100} {-0.5 -2.0} 1.0
} -returnCodes error -match glob -result {*positive and rising, 100 follows 200*}

test onset-3.5 {no levels} -body {
    blocking::onset {} {} 1.0
} -returnCodes error -match glob -result {*no levels*}

test onset-3.6 {a loss given as a gain} -body {
    blocking::onset {100 200} {-0.5 -2.0} -1.0
} -returnCodes error -match glob -result {*loss must be positive*}

test deepest-1.1 {largest drop in both orders} -body {
    list [blocking::deepest {100 200} {-0.9 -0.5}] [blocking::deepest {100 200} {-0.5 -0.9}]
} -result {{100 -0.9} {200 -0.9}}

test deepest-2.1 {a list that does not parse} -body {
    blocking::deepest {100 200} "-0.5 \{-0.9"
} -returnCodes error -match glob -result {*changes is not a list*}

test carrier-1.1 {amplitude of the carrier beside a blocker} -body {
    format %.6f [carrier [record 0.05 0.5 0]]
} -result 0.050000

test carrier-2.1 {a carrier still growing by 5% over the record} -body {
    carrier [record 0.05 0.5 0.05]
} -returnCodes error -match glob -result {*has not settled*}

test carrier-2.2 {a record two samples short of its second window} -body {
    lassign [record 0.05 0.5 0] times samples
    carrier [list [lrange $times 0 end-2] [lrange $samples 0 end-2]]
} -returnCodes error -match glob -result {*holds 1999 samples from 1.6e-05 to 2.6e-05 s, not 2000*}

test carrier-2.3 {a window that holds no whole number of blocker cycles} -body {
    carrier [record 0.05 0.5 0 1.75e6] 1.75e6
} -returnCodes error -match glob -result {*not a whole number*}

test carrier-2.4 {a silent output} -body {
    carrier [record 0.0 0.0 0]
} -returnCodes error -match glob -result {*no tone*}

cleanupTests
