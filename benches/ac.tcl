source [file join [file dirname [info script]] testbench.tcl]

testbench::core_figure

set found [testbench::tuned {3e6 4e6} {4e6}]

# tuning ends
foreach itune {4e-6 32e-6} name {fc_4u_mhz fc_32u_mhz} {
    lassign [dict get $found $itune] current result
    testbench::figure $name [expr {[dict get $result fc] / 1e6}]
}

# passband at 3.0 and 4.0 MHz
foreach target {3e6 4e6} label {3m0 4m0} {
    lassign [dict get $found $target] itune result
    set freqs [dict get $result freqs]
    set gains [dict get $result gains]
    set fc [dict get $result fc]
    testbench::figure itune_${label}_ua [expr {$itune * 1e6}]
    testbench::figure gain_${label}_db [dict get $result gain]
    testbench::figure fbw_${label}_pct [dict get $result fbw]
    testbench::figure rej_low_${label}_db [meas::rejection $freqs $gains $fc 0.5]
    testbench::figure rej_high_${label}_db [meas::rejection $freqs $gains $fc 2.0]
    if {[dict exists $result noise]} {
        testbench::figure noise_${label}_uv [expr {[dict get $result noise] * 1e6}]
    }
}
