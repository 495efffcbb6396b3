package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches acquire.tcl]

# cycles of a pwl clock as runs of {offset level ...} from the cycle start in ns
proc cycles {line} {
    regexp {pwl\((.*)\)$} $line -> inner
    set points [regexp -all -inline {\S+} $inner]
    set runs [list [lrange $points 0 1] 1]
    set start 0.0
    foreach {t1 l1 t2 l2 t3 l3 t4 l4} [lrange $points 2 end] {
        set cycle {}
        foreach t [list $t1 $t2 $t3 $t4] level [list $l1 $l2 $l3 $l4] {
            lappend cycle [format %.3f [expr {($t - $start) * 1e9}]] $level
        }
        set cycle [join $cycle]
        if {[lindex $runs end-1] eq $cycle} {
            lset runs end [expr {[lindex $runs end] + 1}]
        } else {
            lappend runs $cycle 1
        }
        set start $t4
    }
    return [list $runs [lindex $points end-1]]
}

# tuning current against the integrator voltage, 0.4 to 2.2 V in 10 mV steps
proc exponential {} {
    set voltages {}
    set currents {}
    for {set k 40} {$k <= 220} {incr k} {
        set voltage [expr {$k * 0.01}]
        lappend voltages $voltage
        lappend currents [expr {1e-10 * exp($voltage / 0.15)}]
    }
    dict create v(int) $voltages i(vmeter) $currents
}

# a 10 ns grid to 20 us with the current drifting by rate a microsecond
proc ramp {rate} {
    set times {}
    set currents {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-8}]
        lappend times $t
        lappend currents [expr {5e-6 * (1.0 + $rate * $t * 1e6)}]
    }
    dict create time $times i(vmeter) $currents
}

proc near {got want tolerance} {
    if {abs($got - $want) <= $tolerance * abs($want)} {
        return ok
    }
    return "got $got, want $want"
}

# clocks
test clock-1.1 {4 MHz: 2 ns edges, 123 ns high, 250 ns period} -body {
    lock::clock 4e6
} -result {vclk clk 0 pulse(0 {vdd} 0 2e-09 2e-09 1.23e-07 2.5e-07)}

test stepped-1.1 {3.5 MHz up to the cycle that ends at 40 us, then 3.6 MHz to 90 us} -body {
    cycles [lock::stepped 3.5e6 3.6e6 40e-6 90e-6]
} -result {{{0 0} 1 {2.000 {vdd} 142.857 {vdd} 144.857 0 285.714 0} 140 {2.000 {vdd} 138.889 {vdd} 140.889 0 277.778 0} 180} 9e-05}

test stepped-1.2 {a step down from 3.6 to 3.5 MHz at 40 us} -body {
    cycles [lock::stepped 3.6e6 3.5e6 40e-6 90e-6]
} -result {{{0 0} 1 {2.000 {vdd} 138.889 {vdd} 140.889 0 277.778 0} 144 {2.000 {vdd} 142.857 {vdd} 144.857 0 285.714 0} 175} 9e-05}

test stepped-1.3 {a step between cycle ends waits for the cycle to end} -body {
    cycles [lock::stepped 3.5e6 3.6e6 1e-6 2e-6]
} -result {{{0 0} 1 {2.000 {vdd} 142.857 {vdd} 144.857 0 285.714 0} 4 {2.000 {vdd} 138.889 {vdd} 140.889 0 277.778 0} 4} 2.253968254e-06}

# integrator hold
test hold-1.1 {the node is held at its voltage until 3 us} -body {
    split [lock::hold xdut.xloop.int 1.23456789] \n
} -result {{vhold hold 0 1.23457} {shold xdut.xloop.int hold holdctl 0 holdswitch} {vholdctl holdctl 0 pwl(0 1 3e-06 1 3.01e-06 0)} {.model holdswitch sw vt=0.5 vh=0.1 ron=1k roff=1e12}}

# integrator voltage from the map
test voltage-1.1 {4 and 20 uA on an exponential map} -body {
    set map [exponential]
    list [near [lock::voltage $map 4e-6] [expr {0.15 * log(4e4)}] 1e-4] \
        [near [lock::voltage $map 20e-6] [expr {0.15 * log(2e5)}] 1e-4]
} -result {ok ok}

test voltage-1.2 {zero, negative and 10 nA points are dropped} -body {
    set map [exponential]
    dict set map i(vmeter) [lreplace [dict get $map i(vmeter)] 0 2 0.0 -2e-9 1e-8]
    list [near [lock::voltage $map 4e-6] [expr {0.15 * log(4e4)}] 1e-4] \
        [catch {lock::voltage $map 1e-8} message options] [dict get $options -errorcode]
} -result {ok 1 {ASHTUNE MEAS NOTFOUND}}

test voltage-2.1 {a current above the map} -body {
    lock::voltage [exponential] 1e-3
} -returnCodes error -errorCode {ASHTUNE MEAS NOTFOUND} -match glob -result {*not bracketed*}

# settled current
test settled-1.1 {a drift of 0.08% over 8 us windows at 4 MHz} -body {
    set result [lock::settled lock [ramp 1e-4] 4e6]
    list [near [dict get $result mean] 5.008e-6 1e-6] [near [dict get $result drift] [expr {4e-3 / 5.008}] 1e-6]
} -result {ok ok}

test settled-2.1 {a drift of 0.12% has not settled} -body {
    lock::settled step_3m6 [ramp 1.5e-4] 4e6
} -returnCodes error -match glob -result {lock: step_3m6: settled: the loop has not settled*}

# a run that ends once settled
test until-1.1 {checks from 17 us against 0.05% over 8 us windows at 4 MHz, up to 40 us} -body {
    set lines [split [lock::until "tran 10n 40e-6 0 2e-9 uic" 17e-6 40e-6 4e6] \n]
    list [lrange $lines 0 5] [lindex $lines 8] [lindex $lines 11]
} -result {{{stop when time > 1.7e-05} {tran 10n 40e-6 0 2e-9 uic} {let check = 1.7e-05} {while check < 4e-05} {let ta = check - 1.6e-05} {let tb = check - 8e-06}} {if abs(wb - wa) < 0.0005 * abs(wb)} {let check = check + 1e-06}}

test until-1.2 {at 3.6 MHz a window is 29 whole periods} -body {
    lindex [split [lock::until tran 30e-6 72e-6 3.6e6] \n] 5
} -result {let tb = check - 8.05555556e-06}

test until-2.1 {a first check before two windows} -body {
    lock::until tran 15e-6 40e-6 4e6
} -returnCodes error -match glob -result {*must lie between two windows*}

test until-2.2 {a first check after the run's end} -body {
    lock::until tran 50e-6 40e-6 4e6
} -returnCodes error -match glob -result {*must lie between two windows*}

# ngspice ends a current that settles as 1 - exp(-t / 3 us) at the check of 36 us, where
# its 8 us windows first differ by less than 0.05% (34 us with 0.1%, 51 us with 16 us
# windows), and runs a current that never settles to its end
proc settling {name source} {
    set dir [makeDirectory until_$name]
    set deck [file join $dir $name.sp]
    set f [open $deck w]
    puts $f [join [list "* $name" $source "r1 a b 1k" "c1 b 0 3n" "vmeter b c 0" "r2 c 0 1meg" \
        .control "set wr_singlescale" "set wr_vecnames" "save i(vmeter)" \
        [lock::until "tran 10n 50u 0 0.1u" 17e-6 50e-6 4e6] "wrdata [file join $dir $name.txt] i(vmeter)" \
        .endc .end] \n]
    close $f
    exec ngspice -b $deck 2>@1
    lindex [dict get [meas::read_table [file join $dir $name.txt]] time] end
}

test until-3.1 {ngspice ends a settling run at the check where it settled} -body {
    set end [settling rc "v1 a 0 pwl(0 0 1u 2)"]
    expr {$end > 36e-6 && $end < 36.2e-6 ? "ok" : $end}
} -result ok

test until-3.2 {a current that keeps rising runs to its end} -body {
    set end [settling ramp "v1 a 0 pwl(0 0 50u 2)"]
    expr {abs($end - 50e-6) < 1e-9 ? "ok" : $end}
} -result ok

# records up to a time
test before-1.1 {samples at or before the time are kept in every column} -body {
    set table {time {1e-6 2e-6 3e-6 4e-6} i(vmeter) {4e-6 5e-6 6e-6 7e-6} v(int) {0.8 0.9 1.0 1.1}}
    list [acquire::before $table 2e-6] [acquire::before $table 3.5e-6]
} -result {{time {1e-6 2e-6} i(vmeter) {4e-6 5e-6} v(int) {0.8 0.9}} {time {1e-6 2e-6 3e-6} i(vmeter) {4e-6 5e-6 6e-6} v(int) {0.8 0.9 1.0}}}

test before-1.2 {a time before the first sample leaves every column empty} -body {
    acquire::before {time {1e-6 2e-6} i(vmeter) {4e-6 5e-6}} 0.5e-6
} -result {time {} i(vmeter) {}}

cleanupTests
