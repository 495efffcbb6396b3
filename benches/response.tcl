source [file join [file dirname [info script]] testbench.tcl]

namespace eval response {
    variable corner $::env(SIGNOFF_CORNER)
    variable extracted [expr {[testbench::core_netlist] eq "extracted"}]

    # column label, key in the tuned dict
    variable curves {
        4u0 4e-6
        32u0 32e-6
        3m0 3e6
        3m5 3.5e6
        4m0 4e6
    }
}

# one value per curve, in column order
proc response::listed {label values format} {
    return [join [list $label {*}[lmap value $values {format $format $value}]] " "]
}

testbench::core_figure
set found [testbench::tuned {3e6 3.5e6 4e6} {4e6}]

# gain curves, one column per current
set header f_hz
set currents {}
set centres {}
set columns {}
foreach {label key} $response::curves {
    lassign [dict get $found $key] itune result
    lappend header g_$label
    lappend currents [expr {$itune * 1e6}]
    lappend centres [expr {[dict get $result fc] / 1e6}]
    lappend columns [dict get $result gains]
    if {$label eq "4u0"} {
        set freqs [dict get $result freqs]
    } elseif {[dict get $result freqs] ne $freqs} {
        error "response: the sweep of $label is not on the frequency grid of 4u0"
    }
}
set rows {}
set row 0
foreach frequency $freqs {
    lappend rows [list $frequency {*}[lmap column $columns {lindex $column $row}]]
    incr row
}
testbench::table response.txt [list \
    "differential gain (dB) of ashtune, transistors, [testbench::core_label], $response::corner" \
    [response::listed core_extracted [list $response::extracted] %d] \
    [response::listed itune_ua $currents %.4f] \
    [response::listed fc_mhz $centres %.5f]] $header $rows

# noise density tuned to 4.0 MHz
lassign [dict get $found 4e6] itune result
set frequencies [dict get $result noise_freqs]
set density [dict get $result noise_density]
testbench::table noise.txt [list \
    "input-referred noise density (nV/sqrt(Hz)) of ashtune tuned to 4.0 MHz, with the bench's 1 kohm sources, transistors, [testbench::core_label], $response::corner" \
    [response::listed core_extracted [list $response::extracted] %d] \
    [response::listed itune_ua [list [expr {$itune * 1e6}]] %.4f] \
    [response::listed fc_mhz [list [expr {[dict get $result fc] / 1e6}]] %.5f] \
    [response::listed band_mhz [list [expr {[dict get $result flo] / 1e6}] [expr {[dict get $result fhi] / 1e6}]] %.5f] \
    [response::listed noise_uvrms [list [expr {[dict get $result noise] * 1e6}]] %.2f]] \
    {f_hz n_4m0} [lmap frequency $frequencies value $density {list $frequency [expr {$value * 1e9}]}]

# centres and currents
foreach {label key} $response::curves current $currents centre $centres {
    if {$label in {4u0 32u0}} {
        testbench::figure fc_[string map {u0 u} $label]_mhz $centre
    } else {
        testbench::figure fc_${label}_mhz $centre
        testbench::figure itune_${label}_ua $current
    }
}
testbench::figure noise_4m0_uv [expr {[dict get $result noise] * 1e6}]
