source [file join [file dirname [info script]] lock.tcl]

namespace eval acquire {
    # a 3.5 MHz clock steps to 3.6 MHz at step, and the record stops at stop
    # the loop starts from the replica's own peak, 5 to 7% of tuning current from
    # its lock, so the state before the step is judged over 4 us windows against
    # 0.3%, and the final one over the lock bench's windows against 0.1%
    variable step 28e-6
    variable stop 72e-6

    # power-up runs until the loop has settled (lock::until), at most up to the lock-time
    # bound and two windows after it; the slowest lock seen took 107 us (ss_hot)
    variable powerup 220e-6
}

# records up to a time
proc acquire::before {table time} {
    set kept {}
    foreach name [dict keys $table] {
        dict set kept $name {}
    }
    set index 0
    foreach t [dict get $table time] {
        if {$t > $time} {
            break
        }
        dict for {name values} $table {
            dict lappend kept $name [lindex $values $index]
        }
        incr index
    }
    return $kept
}

# lock time from power-up with lock_en tied high, itune open and the clock running
# at 4.0 MHz, where the floor lies furthest below the lock
proc acquire::powerup {} {
    variable powerup
    set first [expr {2.0 * $lock::window + 1e-6}]
    set table [lock::run powerup [lock::clock 4e6] $powerup {} [list $first 4e6]]
    set result [lock::settled powerup $table 4e6]
    set mean [dict get $result mean]
    testbench::figure itune_powerup_ua [expr {$mean * 1e6}]
    set time [meas::settle [dict get $table time] [dict get $table i(vmeter)] $mean [expr {0.002 * $mean}]]
    testbench::figure lock_time_us [expr {$time * 1e6}]

    # the transient every 0.5 us for the datasheet
    set rows {}
    set next 0.0
    foreach t [dict get $table time] value [dict get $table i(vmeter)] {
        if {$t >= $next} {
            lappend rows [list [expr {$t * 1e6}] [expr {$value * 1e6}]]
            set next [expr {$next + 0.5e-6}]
        }
    }
    testbench::table powerup.txt [list "tuning current from power-up with lock_en high, itune open and a 4.0 MHz clock,\
        loop on the replica and the bias tree, transistors, $::env(SIGNOFF_CORNER)"] {time_us itune_ua} $rows
}

# overshoot of the tuning current after the clock steps from 3.5 to 3.6 MHz
proc acquire::stepped {map} {
    variable step
    variable stop
    set itune [lock::start 3.5e6]
    set clock [lock::stepped 3.5e6 3.6e6 $step $stop]
    set check [expr {$step + 2.0 * $lock::window + 1e-6}]
    set table [lock::run step $clock $stop [lock::voltage $map $itune] [list $check 3.6e6]]
    set first [dict get [lock::steady step_3m5 [before $table $step] i(vmeter) 3.5e6 14 0.003] mean]
    set last [dict get [lock::settled step_3m6 $table 3.6e6] mean]
    testbench::figure itune_step_3m5_ua [expr {$first * 1e6}]
    testbench::figure itune_step_3m6_ua [expr {$last * 1e6}]
    testbench::figure step_overshoot_pct \
        [meas::overshoot [dict get $table time] [dict get $table i(vmeter)] $step $first $last]
}

# powerup: lock time from power-up; step: overshoot after the clock step
proc acquire::main {what} {
    switch -- $what {
        powerup {powerup}
        step {stepped [lock::map]}
        default {error "acquire: run powerup or step, not '$what'"}
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    acquire::main [lindex $::argv 0]
}
