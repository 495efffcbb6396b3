source [file join [file dirname [info script]] testbench.tcl]

namespace eval lock {
    # the bias tree, the replica and the loop's blocks, wired as in tuning_loop
    # with the tuning current metered and the integrator at the top level
    # and the loop's own supply metered apart from the bias tree's
    variable loop {
        "xbias vdd 0 itune vbp vbpc vbpd vbnc vcm bias_tree"
        "vmeter tout itune 0"
        "vsupply vdd vloop 0"
        "xsource vloop 0 en enb int tout vnb vbp vbpr tuning_source"
        "xdrive vloop 0 clk enb clkp clkn rap ran vbpr vbpc clock_drive"
        "xreplica vloop 0 enb rap ran rbp rbn vcm vbpr vbpc vbpd vbnc gyrator_replica"
        "xdetect vloop 0 en enb rbp rbn clkp clkn int vcm vnb vbpr vbpc lock_detector"
    }

    # clock edges and the step bound of every loop transient
    variable edge 2e-9
    variable step 2e-9

    # windows that show the tuning current settled, and its drift between them
    variable window 8e-6
    variable drift 0.001

    # a run ends early once ngspice finds the drift between the last two windows within this
    # share of drift, checked every microsecond, so that lock::settled passes the same windows
    variable margin 0.5
    variable every 1e-6

    # a held integrator is let go at this time
    variable release 3e-6

    # the longest lock run, for a loop that settles only at a rail
    variable longest 120e-6
}

# a square clock at one frequency
proc lock::clock {frequency} {
    variable edge
    set period [expr {1.0 / $frequency}]
    return [format "vclk clk 0 pulse(0 {vdd} 0 %g %g %.9g %.9g)" $edge $edge \
        [expr {$period / 2.0 - $edge}] $period]
}

# a clock that steps from one frequency to another at a time, as a pwl of its edges
proc lock::stepped {first second at stop} {
    variable edge
    set points [list 0 0]
    set time 0.0
    set frequency $first
    # a sum of half periods lands a rounding error off a cycle end, so the ends compare with a margin
    set margin [expr {1e-9 * $stop}]
    while {$time < $stop - $margin} {
        set half [expr {0.5 / $frequency}]
        foreach offset [list $edge $half [expr {$half + $edge}] [expr {2.0 * $half}]] level [list "{vdd}" "{vdd}" 0 0] {
            lappend points [format %.10g [expr {$time + $offset}]] $level
        }
        set time [expr {$time + 2.0 * $half}]
        if {$time >= $at - $margin} {
            set frequency $second
        }
    }
    return "vclk clk 0 pwl([join $points { }])"
}

# node voltages 20 us after power-up, as nodesets, since the replica's operating
# point at 4 uA is not found from ngspice's own start
proc lock::nodesets {tag body} {
    set deck "vdd vdd 0 pwl(0 0 1u {vdd})\n$body\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "save allv\ntran 100n 20u 19.8u 10n\nwrdata powered_$tag.txt allv\n.endc\n"
    spice::run powered_$tag $deck
    return [testbench::nodesets powered_$tag.txt]
}

# peak of the replica's a node for an ac current into it, at a host current
proc lock::replica {tag itune} {
    set body [join [list \
        "iitune vdd itune dc $itune" \
        "xbias vdd 0 itune vbp vbpc vbpd vbnc vcm bias_tree" \
        "xreplica vdd 0 0 ap an bp bn vcm vbp vbpc vbpd vbnc gyrator_replica" \
        "idrivep 0 ap dc 0 ac 0.5" \
        "idriven 0 an dc 0 ac -0.5"] \n]
    set deck "vdd vdd 0 {vdd}\n$body\n[nodesets replica_$tag $body]\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "ac dec 400 500k 20meg\nlet a = mag(v(ap) - v(an))\nwrdata replica_$tag.txt a\n.endc\n"
    spice::run replica_$tag $deck
    set table [meas::read_table [file join $::env(SIGNOFF_DIR) replica_$tag.txt]]
    return [meas::peak [dict get $table frequency] [dict get $table a]]
}

proc lock::peak {tag itune} {
    set peak [replica $tag $itune]
    return [list $peak $peak]
}

# host current at which the replica alone peaks at a frequency
proc lock::start {frequency} {
    set points {}
    foreach itune {4e-6 32e-6} {
        dict set points $itune [replica [format end_%.0fu [expr {$itune * 1e6}]] $itune]
    }
    set label [format replica_%.0fk [expr {$frequency / 1e3}]]
    return [lindex [testbench::search $label $frequency points lock::peak 0.001] 0]
}

# integrator voltage that gives each tuning current, from a slow ramp of int
# with the clock held low; at a 50 ns step the supply ramp stopped at ff_cold
# with "timestep too small" on itune, as the filter's power-up does
proc lock::map {} {
    variable loop
    set body [join [list \
        "vdd vdd 0 pwl(0 0 1u {vdd})" \
        "ven en 0 pwl(0 0 1u {vdd})" \
        "vclk clk 0 0" \
        "vint int 0 pwl(0 0 1u 0.4 4u 0.4 34u 2.2)" {*}$loop] \n]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append body "save i(vmeter) v(int)\ntran 10n 34u 4u 10n\nwrdata map.txt v(int) i(vmeter)\n.endc\n"
    spice::run map $body
    return [meas::read_table [file join $::env(SIGNOFF_DIR) map.txt]]
}

# integrator voltage for a tuning current, from the part of the map above 10 nA
proc lock::voltage {map itune} {
    set voltages {}
    set currents {}
    foreach voltage [dict get $map v(int)] current [dict get $map i(vmeter)] {
        if {$current > 1e-8} {
            lappend voltages $voltage
            lappend currents $current
        }
    }
    return [meas::solve $voltages $currents $itune]
}

# a bench switch that holds a node at a voltage through the supply ramp and
# lets go at 3 us, since with .ic alone the integrator moved during the ramp
# (at ss_cold from 7.0 to 0.3 uA of tuning current)
proc lock::hold {node voltage} {
    variable release
    return [join [list \
        [format "vhold hold 0 %.6g" $voltage] \
        "shold $node hold holdctl 0 holdswitch" \
        [format "vholdctl holdctl 0 pwl(0 1 %g 1 %g 0)" $release [expr {$release + 10e-9}]] \
        ".model holdswitch sw vt=0.5 vh=0.1 ron=1k roff=1e12"] \n]
}

# whole clock periods in one of the windows that show the tuning current settled
proc lock::periods {frequency} {
    variable window
    return [expr {int(round($window * $frequency))}]
}

# control lines of a loop transient that ends once the tuning current has settled:
# from first on, every microsecond, ngspice compares the tuning current's mean over the
# last window of the lock windows with the one before, and ends the run when it has moved
# by less than margin times the drift lock::settled allows; otherwise the run goes on to stop
proc lock::until {tran first stop frequency} {
    variable drift
    variable margin
    variable every
    set span [expr {[periods $frequency] / double($frequency)}]
    if {$first < 2.0 * $span || $first >= $stop} {
        error "lock::until: the first check at $first s must lie between two windows\
            ([expr {2.0 * $span}] s) and the run's end at $stop s"
    }
    return [join [list \
        [format "stop when time > %.9g" $first] \
        $tran \
        [format "let check = %.9g" $first] \
        [format "while check < %.9g" $stop] \
        [format "let ta = check - %.9g" [expr {2.0 * $span}]] \
        [format "let tb = check - %.9g" $span] \
        "meas tran wa avg i(vmeter) from=\$&ta to=\$&tb" \
        "meas tran wb avg i(vmeter) from=\$&tb to=\$&check" \
        [format "if abs(wb - wa) < %.9g * abs(wb)" [expr {$margin * $drift}]] \
        "break" \
        "end" \
        [format "let check = check + %.9g" $every] \
        "delete all" \
        "stop when time > \$&check" \
        "resume" \
        "end"] \n]
}

# loop transient from power-up with the integrator started at a voltage
# (none: from its own power-up) and lock_en high; returns the metered tuning
# current on a uniform grid of 10 ns
# early {first frequency}: the run ends once settled (lock::until), checked from first on
proc lock::run {tag clock stop {start {}} {early {}}} {
    variable loop
    variable step
    set body [join [list \
        "vdd vdd 0 pwl(0 0 1u {vdd})" \
        "ven en 0 pwl(0 0 1u {vdd})" \
        $clock {*}$loop] \n]
    if {$start ne {}} {
        append body "\n[hold int $start]"
    }

    # from power-up every node starts at zero (uic), as the supply does; with the integrator
    # held, uic stopped the run at the end of the supply ramp, and the operating point holds
    set start_option [expr {$start eq {} ? " uic" : ""}]
    set tran "tran 10n $stop 0 $step$start_option"
    if {$early ne {}} {
        lassign $early first frequency
        set tran [until $tran $first $stop $frequency]
    }
    set control "\n.control\nset wr_singlescale\nset wr_vecnames\nsave i(vmeter) i(vsupply) v(int)\n"
    append control "$tran\nwrdata loop_$tag.txt i(vmeter) i(vsupply) v(int)\n.endc\n"

    # klu, and the default solver when klu stops: at ss_cold klu stopped at the end of
    # the supply ramp with the integrator held, where the default solver ran through
    if {[catch {spice::run loop_$tag $body\n$testbench::transient_solver$control}]} {
        spice::run loop_${tag}_sparse $body$control
    }
    return [meas::uniform [meas::read_table [file join $::env(SIGNOFF_DIR) loop_$tag.txt]] 10e-9]
}

# mean, ripple and drift of one column over its last two windows of count periods
proc lock::steady {tag table column frequency count tolerance} {
    if {[catch {meas::settled [dict get $table time] [dict get $table $column] \
            [expr {1.0 / $frequency}] $count $tolerance} result]} {
        error "lock: $tag: $result"
    }
    return $result
}

# the tuning current over the windows of the lock runs
proc lock::settled {tag table frequency} {
    variable drift
    return [steady $tag $table i(vmeter) $frequency [periods $frequency] $drift]
}

# mean supply of the loop's blocks over the same windows
proc lock::supply {tag table frequency} {
    set count [periods $frequency]
    return [dict get [steady "$tag supply" $table i(vsupply) $frequency $count 0.002] mean]
}

# tuning current locked to a clock, from the current at which the replica peaks
# the run ends once settled, checked from two windows after the integrator is let go on
# (at 40 us with a 4.0 MHz clock and 37 us with a 3.0 MHz one at ss_hot, the slowest corner
# of the lock runs); a loop driven to a rail of the tuning source runs on
# until it rests there: with the commutator's phases swapped the current left the start
# only slowly at ss_cold and rested on the ceiling 85 us after the start, so a run may
# take up to stop
proc lock::locked {tag frequency map stop} {
    variable window
    variable release
    set itune [start $frequency]
    set first [expr {$release + 2.0 * $window + 1e-6}]
    set table [run $tag [clock $frequency] $stop [voltage $map $itune] [list $first $frequency]]
    return [list $itune [settled $tag $table $frequency] $table]
}

# lock error and ripple at each clock frequency given, in Hz
proc lock::main {frequencies} {
    if {![llength $frequencies]} {
        error "lock: no clock frequency given"
    }
    testbench::core_figure

    # the filter is read with itune open, at the loop's current alone
    set testbench::pin {}
    set map [map]
    foreach frequency $frequencies {
        set label [string map {. m} [format %.1f [expr {$frequency / 1e6}]]]
        lassign [locked $label $frequency $map $lock::longest] start result table
        set itune [dict get $result mean]
        testbench::figure itune_start_${label}_ua [expr {$start * 1e6}]
        testbench::figure itune_locked_${label}_ua [expr {$itune * 1e6}]
        testbench::figure ripple_${label}_pct [expr {[dict get $result ripple] * 100.0}]
        set filter [testbench::ac locked_$label $itune]
        testbench::figure lock_error_${label}_pct [meas::lock_error [dict get $filter fc] $frequency]

        # supply of the filter at the settled current with lock_en low, and with the loop's own
        # supply added, the whole IP locked; the tuning current is the loop's in both
        if {$label eq "4m0"} {
            set loop [supply $label $table $frequency]
            set vdd $::env(SIGNOFF_VDD)
            testbench::figure power_unlocked_4m0_mw [expr {[dict get $filter supply] * $vdd * 1e3}]
            testbench::figure power_loop_4m0_mw [expr {$loop * $vdd * 1e3}]
            testbench::figure power_locked_4m0_mw [expr {([dict get $filter supply] + $loop) * $vdd * 1e3}]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lock::main $::argv
}
