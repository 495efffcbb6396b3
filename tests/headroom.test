package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches headroom.tcl]
set cases [file join $here cases headroom]

proc case {name} {
    return [headroom::contents [file join $::cases $name]]
}

proc inventory {name} {
    return [headroom::devices [headroom::subcircuits [case $name]] xdut pair]
}

# margins rounded to 0.1 mV with the device that sets each
proc least {log} {
    set result {}
    dict for {group entry} [headroom::margins [spice::values [case $log]] [inventory cells.sp]] {
        lassign $entry margin path
        lappend result $group [format %.4f $margin] $path
    }
    return $result
}

test devices-1.1 {transistors under two cells, resistor skipped, continuation joined} -body {
    inventory cells.sp
} -result {{xdut.xg1.xtailp gm_core xtailp sg13_hv_pmos} {xdut.xg1.xloadn gm_core xloadn sg13_hv_nmos}\
    {xdut.xg2.xtailp gm_core xtailp sg13_hv_pmos} {xdut.xg2.xloadn gm_core xloadn sg13_hv_nmos}}

test devices-1.2 {vector name of a kit transistor} -body {
    headroom::vector {xdut.xg1.xtailp gm_core xtailp sg13_hv_pmos} vdss
} -result {@n.xdut.xg1.xtailp.nsg13_hv_pmos[vdss]}

test devices-2.1 {a cell that no netlist defines} -body {
    inventory undefined.sp
} -returnCodes error -match glob -result {*subcircuit gm_core of xdut.xg1 is not defined*}

test group-1.1 {bias tree devices by pattern} -body {
    list [headroom::group gm_core xlcasp] [headroom::group bias_tree xdsink] [headroom::group sf_buffer xbiasn]
} -result {{load cascode} {bias tree} {follower source}}

test group-2.1 {a device without a group} -body {
    headroom::margins {} [headroom::devices [headroom::subcircuits [case ungrouped.sp]] xdut pair]
} -returnCodes error -match glob -result {*no device group for xspare in gm_core*}

test group-2.2 {a cell outside the table} -body {
    headroom::group mixer xtailp
} -returnCodes error -match glob -result {*no device group for xtailp in mixer*}

test margins-1.1 {vds - vdss, the worse device in the second cell} -body {
    least second_worse.log
} -result {{gm tail} 0.0200 xdut.xg2.xtailp load -0.0300 xdut.xg2.xloadn}

test margins-1.2 {the same values with the cells swapped} -body {
    least first_worse.log
} -result {{gm tail} 0.0200 xdut.xg1.xtailp load -0.0300 xdut.xg1.xloadn}

test margins-2.1 {a device whose vdss was not printed} -body {
    least missing.log
} -returnCodes error -match glob -result {*no vdss printed for xdut.xg2.xloadn*}

test margins-2.2 {a garbled number} -body {
    least garbled.log
} -returnCodes error -match glob -result {*no vdss printed for xdut.xg2.xtailp*}

test margins-2.3 {a zero saturation voltage} -body {
    least zero_vdss.log
} -returnCodes error -match glob -result {*vdss of xdut.xg2.xtailp is 0.0 V*}

test margins-2.4 {nothing to judge} -body {
    headroom::margins {} {}
} -returnCodes error -match glob -result {*no devices to judge*}

cleanupTests
