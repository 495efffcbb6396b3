source [file join [file dirname [info script]] blocks.tcl]

set corner $env(SIGNOFF_CORNER)
testbench::core_figure

# model tuned to the three centres from both tuning ends
set points {}
foreach itune {4e-6 32e-6} label {4u 32u} {
    dict set points $itune [lindex [block::centre end_$label $itune] 0]
}
set rows {}
foreach target {3e6 3.5e6 4e6} label {3m0 3m5 4m0} {
    lassign [block::tune $target points] tuning($label) cards($label)
    set result [block::ac tuned_$label $cards($label)]
    set fc($label) [dict get $result fc]
    lappend rows [list [expr {$tuning($label) * 1e6}] {*}[testbench::passband $result]]
    testbench::figure itune_${label}_model_ua [expr {$tuning($label) * 1e6}]
}
testbench::table passband_model.txt \
    [list "passband of the Verilog-A model of ashtune tuned to 3.0, 3.5 and 4.0 MHz, $corner"] \
    {itune_ua fc_mhz gain_db fbw_pct rej_low_db rej_high_db} $rows

# every model row says whether each block's input stayed inside its fitted range
set ranges [join [lmap {block range} $block::ranges {format "%s %.0f mV" $block [expr {$range * 1e3}]}] ", "]
set reach_comment "cell6_mv to follower_mv: largest differential swing (mV peak) at each block's input\
    over the run; inside is 1 where every block stayed within its fitted range ($ranges)"
proc swing_columns {swings} {
    set row [lmap block {cell6 cell4 cell2 follower} {expr {[dict get $swings $block] * 1e3}}]
    lappend row [expr {[block::reach $swings] <= 1.0}]
    return $row
}
proc inside {flag} {
    return [expr {$flag ? "inside the fitted range" : "beyond the fitted range"}]
}

# two tones 100 kHz apart about 3.5 MHz, 20 us to settle, then 40 us on a 50 kHz grid
# the spectra are kept at 100 and 200 mV per tone, im3 at every level
set spectrum {}
set rows {}
foreach amplitude {0.01 0.02 0.05 0.1 0.2} {
    set level [format %.0fm [expr {$amplitude * 1e3}]]
    lassign [block::tones twotone_$level $cards(3m5) 3.45e6 3.55e6 $amplitude 20e-6 2] output step swings
    set im3($level) [meas::im3 $output $step 3.45e6 3.55e6]
    set kept($level) [expr {[block::reach $swings] <= 1.0}]
    testbench::figure im3_${level}_dbc $im3($level)
    lappend rows [list [expr {$amplitude * 1e3}] $im3($level) {*}[swing_columns $swings]]
    if {$level in {100m 200m}} {
        set column {}
        for {set bin 40} {$bin <= 100} {incr bin} {
            lappend column [meas::db [meas::tone $output $step [expr {$bin * 50e3}]]]
        }
        lappend spectrum $column
    }
}
testbench::table im3_model.txt [list \
    "im3 (dBc) of the Verilog-A model of ashtune tuned to 3.5 MHz, tones at 3.45 and 3.55 MHz, $corner" \
    $reach_comment] \
    {level_mv im3_dbc cell6_mv cell4_mv cell2_mv follower_mv inside} $rows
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
    "im3 [format %.1f $im3(100m)] dBc at 100 mV per tone, [inside $kept(100m)],\
        and [format %.1f $im3(200m)] dBc at 200 mV per tone, [inside $kept(200m)]"] \
    {f_hz tones_100m_dbv tones_200m_dbv} $rows

# model hd3 and output amplitude against input level at 3.0 and 4.0 MHz
set scans {}
foreach label {3m0 4m0} {
    lappend scans [block::scan $label $cards($label) $fc($label)]
}
set rows [lmap low [lindex $scans 0] high [lindex $scans 1] {
    list [expr {[lindex $low 0] * 1e3}] [lindex $low 1] [lindex $high 1] \
        [expr {[lindex $low 2] * 1e3}] [expr {[lindex $high 2] * 1e3}] \
        [expr {[lindex $low 3] <= 1.0}] [expr {[lindex $high 3] <= 1.0}]
}]
testbench::table hd3_model.txt [list \
    "hd3 (dBc) and output amplitude (mV peak) of the Verilog-A model of ashtune at its centre, $corner" \
    "inside_3m0 and inside_4m0 are 1 where every block stayed within its fitted range ($ranges)"] \
    {level_mv hd3_3m0_dbc hd3_4m0_dbc out_3m0_mv out_4m0_mv inside_3m0 inside_4m0} $rows

# transistors tuned to 3.0 and 4.0 MHz, each search seeded with the model's current
set points {}
foreach itune {4e-6 32e-6} label {4u 32u} {
    dict set points $itune [dict get [testbench::ac end_$label $itune] fc]
}
foreach target {3e6 4e6} label {3m0 4m0} {
    dict set points $tuning($label) $target
    set current($label) [lindex [testbench::tune $target points] 0]
}

# transistors by the hd3 bench's procedure at 100, 200 and 400 mV
set rows {}
foreach level {0.1 0.2 0.4} {
    set hd3s {}
    set outputs {}
    foreach target {3e6 4e6} label {3m0 4m0} {
        set tag [format %.0fm_%s [expr {$level * 1e3}] $label]
        lassign [testbench::hd3 $tag $current($label) $target $level] hd3 output
        lappend hd3s $hd3
        lappend outputs [expr {$output * 1e3}]
        testbench::figure hd3_[format %.0fm [expr {$level * 1e3}]]_${label}_transistors_dbc $hd3
    }
    lappend rows [list [expr {$level * 1e3}] {*}$hd3s {*}$outputs]
}
testbench::table hd3_transistors.txt \
    [list "hd3 (dBc) and output amplitude (mV peak) of ashtune at its centre, transistors, [testbench::core_label], $corner"] \
    {level_mv hd3_3m0_dbc hd3_4m0_dbc out_3m0_mv out_4m0_mv} $rows

# transistors' two tones at the model's tones and 10 to 50 mV, at tt only, tuned to
# 3.5 MHz from the points of the two searches, then 20 us on the 50 kHz grid
# the record starts 15 us after power-up because the start-up ringing, which decays
# with about 1.5 us, still moves the 10 mV products by 0.05 dB at 10 us
if {$corner eq "tt"} {
    lassign [testbench::tune 3.5e6 points] itune
    testbench::figure itune_3m5_transistors_ua [expr {$itune * 1e6}]
    set rows {}
    foreach amplitude {0.01 0.02 0.05} {
        set level [format %.0fm [expr {$amplitude * 1e3}]]
        set signal "v = $amplitude * (sin(2 * pi * 3.45e6 * time) + sin(2 * pi * 3.55e6 * time))"
        set table [testbench::transient twotone_$level $itune $signal 35e-6 10e-9 {v(outp) v(outn)}]
        set output [testbench::tail [testbench::differential $table] 2000]
        set product [meas::im3 $output 10e-9 3.45e6 3.55e6]
        testbench::figure im3_${level}_transistors_dbc $product
        lappend rows [list [expr {$amplitude * 1e3}] $product]
    }
    testbench::table im3_transistors.txt [list \
        "im3 (dBc) of ashtune tuned to 3.5 MHz, tones at 3.45 and 3.55 MHz, transistors, [testbench::core_label], $corner"] \
        {level_mv im3_dbc} $rows
} else {
    puts "twotone: the transistors' two-tone record runs at tt only, not at $corner"
}
