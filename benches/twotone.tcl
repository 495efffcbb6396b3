source [file join [file dirname [info script]] blocks.tcl]

set corner $env(SIGNOFF_CORNER)

# model tuned to the three centres from both tuning ends
set points {}
foreach itune {4e-6 32e-6} label {4u 32u} {
    dict set points $itune [lindex [block::centre end_$label $itune] 0]
}
set rows {}
foreach target {3e6 3.5e6 4e6} label {3m0 3m5 4m0} {
    lassign [block::tune $target points] itune cards($label)
    set result [block::ac tuned_$label $cards($label)]
    set fc($label) [dict get $result fc]
    lappend rows [list [expr {$itune * 1e6}] {*}[testbench::passband $result]]
    testbench::figure itune_${label}_model_ua [expr {$itune * 1e6}]
}
testbench::table passband_model.txt \
    [list "passband of the Verilog-A model of ashtune tuned to 3.0, 3.5 and 4.0 MHz, $corner"] \
    {itune_ua fc_mhz gain_db fbw_pct rej_low_db rej_high_db} $rows

# two tones 100 kHz apart about 3.5 MHz, 20 us to settle, then 40 us on a 50 kHz grid
# the spectra are kept at 100 and 200 mV per tone, im3 at every level
set step 10e-9
set count 4000
set spectrum {}
set rows {}
foreach amplitude {0.01 0.02 0.05 0.1 0.2} {
    set level [format %.0fm [expr {$amplitude * 1e3}]]
    set signal "v = $amplitude * (sin(2 * pi * 3.45e6 * time) + sin(2 * pi * 3.55e6 * time))"
    set output [testbench::tail [block::transient twotone_$level $cards(3m5) $signal 60e-6 $step] $count]
    set im3($level) [meas::im3 $output $step 3.45e6 3.55e6]
    testbench::figure im3_${level}_dbc $im3($level)
    lappend rows [list [expr {$amplitude * 1e3}] $im3($level)]
    if {$level in {100m 200m}} {
        set column {}
        for {set bin 40} {$bin <= 100} {incr bin} {
            lappend column [meas::db [meas::tone $output $step [expr {$bin * 50e3}]]]
        }
        lappend spectrum $column
    }
}
testbench::table im3_model.txt \
    [list "im3 (dBc) of the Verilog-A model of ashtune tuned to 3.5 MHz, tones at 3.45 and 3.55 MHz, $corner"] \
    {level_mv im3_dbc} $rows
set rows {}
for {set bin 40} {$bin <= 100} {incr bin} {
    set row [list [expr {$bin * 50e3}]]
    foreach column $spectrum {
        lappend row [lindex $column [expr {$bin - 40}]]
    }
    lappend rows $row
}
testbench::table twotone.txt [list \
    "output spectrum (dBV peak) of the Verilog-A model of ashtune tuned to 3.5 MHz, tones at 3.45 and 3.55 MHz, $corner" \
    "im3 [format %.1f $im3(100m)] dBc at 100 mV and [format %.1f $im3(200m)] dBc at 200 mV peak per tone"] \
    {f_hz tones_100m_dbv tones_200m_dbv} $rows

# model hd3 and output amplitude against input level at 3.0 and 4.0 MHz
set scans {}
foreach label {3m0 4m0} {
    lappend scans [block::scan $label $cards($label) $fc($label)]
}
set rows [lmap low [lindex $scans 0] high [lindex $scans 1] {
    list [expr {[lindex $low 0] * 1e3}] [lindex $low 1] [lindex $high 1] \
        [expr {[lindex $low 2] * 1e3}] [expr {[lindex $high 2] * 1e3}]
}]
testbench::table hd3_model.txt \
    [list "hd3 (dBc) and output amplitude (mV peak) of the Verilog-A model of ashtune at its centre, $corner"] \
    {level_mv hd3_3m0_dbc hd3_4m0_dbc out_3m0_mv out_4m0_mv} $rows

# transistors by the hd3 bench's procedure at 100 and 200 mV, and at 400 mV above the fitted range
set found [testbench::tuned {3e6 4e6}]
set rows {}
foreach level {0.1 0.2 0.4} {
    set hd3s {}
    set outputs {}
    foreach target {3e6 4e6} label {3m0 4m0} {
        set itune [lindex [dict get $found $target] 0]
        set tag [format %.0fm_%s [expr {$level * 1e3}] $label]
        lassign [testbench::hd3 $tag $itune $target $level] hd3 output
        lappend hd3s $hd3
        lappend outputs [expr {$output * 1e3}]
        testbench::figure hd3_[format %.0fm [expr {$level * 1e3}]]_${label}_transistors_dbc $hd3
    }
    lappend rows [list [expr {$level * 1e3}] {*}$hd3s {*}$outputs]
}
testbench::table hd3_transistors.txt \
    [list "hd3 (dBc) and output amplitude (mV peak) of ashtune at its centre, transistors, extracted gyrator core, $corner"] \
    {level_mv hd3_3m0_dbc hd3_4m0_dbc out_3m0_mv out_4m0_mv} $rows
