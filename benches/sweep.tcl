source [file join [file dirname [info script]] blocks.tcl]

set columns {itune_ua fc_mhz gain_db fbw_pct rej_low_db rej_high_db}
set corner $env(SIGNOFF_CORNER)
testbench::core_figure

# model over the tuning range, 16 currents spaced evenly in log
set rows {}
for {set step 0} {$step < 16} {incr step} {
    set itune [expr {4e-6 * 8.0 ** ($step / 15.0)}]
    lassign [block::centre sweep_$step $itune] fc result
    lappend rows [list [expr {$itune * 1e6}] {*}[testbench::passband $result]]
}
testbench::table sweep.txt [list "tuning sweep of the Verilog-A model of ashtune, $corner"] $columns $rows

# transistors at both ends
set ends {}
foreach itune {4e-6 32e-6} label {4u 32u} {
    set result [testbench::ac end_$label $itune]
    lappend ends [list [expr {$itune * 1e6}] {*}[testbench::passband $result]]
    testbench::figure fc_${label}_transistors_mhz [expr {[dict get $result fc] / 1e6}]
}
testbench::table sweep_transistors.txt \
    [list "tuning ends of ashtune, transistors, [testbench::core_label], $corner"] $columns $ends

testbench::figure fc_4u_model_mhz [lindex $rows 0 1]
testbench::figure fc_32u_model_mhz [lindex $rows end 1]
