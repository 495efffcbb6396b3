source [file join [file dirname [info script]] testbench.tcl]

testbench::core_figure
set found [testbench::tuned {3e6 4e6}]

foreach target {3e6 4e6} label {3m0 4m0} {
    lassign [dict get $found $target] itune result
    testbench::figure itune_${label}_ua [expr {$itune * 1e6}]
    # the 100 mV record also gives the AM-PM, which moved 0.33 degrees when its step was bounded
    # to the record's step instead of half of it; the 200 mV record gives only its hd3, which
    # moved 0.05 to 0.06 dB so at tt and ff_cold (scratch decks of the CI run of 0b9e508), in half the time
    foreach amplitude {0.1 0.2} level {100m 200m} divisor {2 1} {
        lassign [testbench::hd3 ${level}_$label $itune $target $amplitude {v(outp) v(outn) i(vmeter)} $divisor] hd3 output record
        testbench::figure hd3_${level}_${label}_dbc $hd3
        if {$level ne "100m"} {
            continue
        }

        # am-pm and compression against the small-signal response at the tone's own frequency
        lassign [dict get $result points $target] re im
        set times [dict get $record time]
        lassign [meas::transfer [testbench::differential $record] [expr {[lindex $times 1] - [lindex $times 0]}] \
            $target [lindex $times 0] $amplitude] gain phase
        set small [meas::db [expr {hypot($re, $im)}]]
        set reference [expr {atan2($im, $re) * 180.0 / $meas::pi}]
        testbench::figure gain_100m_${label}_db $gain
        testbench::figure gain_small_${label}_db $small
        testbench::figure compression_${label}_db [expr {$gain - $small}]
        testbench::figure ampm_${label}_deg [meas::wrap [expr {$phase - $reference}]]

        # supply over the same record, at the 4.0 MHz current
        if {$label eq "4m0"} {
            set current [dict get $record i(vmeter)]
            set mean [expr {[tcl::mathop::+ {*}$current] / [llength $current]}]
            testbench::figure supply_4m0_ma [expr {$mean * 1e3}]
            testbench::figure power_4m0_mw [expr {$mean * $::env(SIGNOFF_VDD) * 1e3}]
        }
    }
}

# idle supply at the top of the tuning range, from the power-up transient of its ac run
set supply [dict get [lindex [dict get $found 32e-6] 1] supply]
testbench::figure supply_32u_ma [expr {$supply * 1e3}]
testbench::figure power_32u_mw [expr {$supply * $::env(SIGNOFF_VDD) * 1e3}]
