source [file join [file dirname [info script]] testbench.tcl]

testbench::core_figure

set nodes {}
foreach resonator {1 2 3} {
    foreach node {a b} {
        lappend nodes $node$resonator
    }
}
set saves {}
foreach node $nodes {
    lappend saves v(xdut.xfilter.${node}p) v(xdut.xfilter.${node}n)
}

# power-up at 4 uA, no signal
# every node's common mode must come within 2% of its value at 80 us, and
# must have moved less than 0.2% over the last 10 us, or the run is not settled
set step 10e-9
set table [testbench::transient startup 4e-6 "dc 0" 80e-6 $step $saves]
set times [dict get $table time]
set late [expr {[llength $times] - int(10e-6 / $step) - 1}]
set worst {}
foreach node $nodes {
    set common {}
    foreach p [dict get $table v(xdut.xfilter.${node}p)] n [dict get $table v(xdut.xfilter.${node}n)] {
        lappend common [expr {($p + $n) / 2.0}]
    }
    set final [lindex $common end]
    if {abs([lindex $common $late] - $final) > 0.002 * abs($final)} {
        error "common mode of $node still moves at 70 us: [lindex $common $late] V against $final V"
    }
    dict set worst $node [meas::settle $times $common $final [expr {0.02 * abs($final)}]]
}
testbench::figure startup_us [expr {[lindex [meas::largest $worst] 1] * 1e6}]

# carrier with interferers from power-up, tuned to 3.5 MHz
# the interferers stop at 30 us, the carrier at 40 us, both on whole cycles
set carrier 3.5e6
set interferers {1.8e6 6.9e6}
lassign [dict get [testbench::tuned [list $carrier]] $carrier] itune result
testbench::figure itune_3m5_ua [expr {$itune * 1e6}]
set drive "0.1*sin(2*pi*$carrier*time)*u(40e-6-time)"
foreach frequency $interferers {
    append drive " + 0.05*sin(2*pi*$frequency*time)*u(30e-6-time)"
}
set table [testbench::transient selectivity $itune "v = $drive" 52e-6 $step {v(outp) v(outn)}]
set times [dict get $table time]
set output [testbench::differential $table]

# levels over 20 to 30 us, a whole number of cycles of every tone
set record [meas::window $times $output 20e-6 30e-6]
set passed [expr {[meas::tone $record $step $carrier] / 0.1}]
set rejected {}
foreach frequency $interferers {
    dict set rejected $frequency [meas::db [expr {$passed / ([meas::tone $record $step $frequency] / 0.05)}]]
}
testbench::figure selectivity_db [lindex [meas::least $rejected] 1]

# ring-down 10 us after the carrier stops, against the carrier during the burst
set burst [meas::tone [meas::window $times $output 30e-6 40e-6] $step $carrier]
set peak [meas::excursion [meas::window $times $output 50e-6 51e-6]]
if {$peak <= 0.0} {
    error "output is exactly flat after the burst, so the run cannot be judged"
}
testbench::figure ringdown_db [meas::db [expr {$peak / $burst}]]
