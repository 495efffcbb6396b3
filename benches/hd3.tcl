source [file join [file dirname [info script]] testbench.tcl]

set found [testbench::tuned {3e6 4e6}]

foreach target {3e6 4e6} label {3m0 4m0} {
    lassign [dict get $found $target] itune result
    testbench::figure itune_${label}_ua [expr {$itune * 1e6}]
    foreach amplitude {0.1 0.2} level {100m 200m} {
        lassign [testbench::hd3 ${level}_$label $itune $target $amplitude {v(outp) v(outn) i(vmeter)}] hd3 output record
        testbench::figure hd3_${level}_${label}_dbc $hd3

        # supply power over the same record, at the 4.0 MHz current
        if {$label eq "4m0" && $level eq "100m"} {
            set current [dict get $record i(vmeter)]
            set mean [expr {[tcl::mathop::+ {*}$current] / [llength $current]}]
            testbench::figure power_4m0_mw [expr {$mean * $::env(SIGNOFF_VDD) * 1e3}]
        }
    }
}
