source [file join [file dirname [info script]] blocks.tcl]

# model against transistors at both tuning ends
set points {}
foreach itune {4e-6 32e-6} label {4u 32u} {
    lassign [block::centre end_$label $itune] model result
    set transistors [dict get [testbench::ac end_$label $itune] fc]
    dict set points $itune $model
    testbench::figure fc_${label}_model_mhz [expr {$model / 1e6}]
    testbench::figure fc_${label}_transistors_mhz [expr {$transistors / 1e6}]
    testbench::figure fc_${label}_error_pct [expr {100.0 * abs($model / $transistors - 1.0)}]
}

# model tuned to 4.0 MHz, with its odd terms
lassign [block::tune 4e6 points] itune cards
set result [block::ac tuned $cards 1]
set fc [dict get $result fc]
set noise [dict get $result noise]
testbench::figure itune_4m0_model_ua [expr {$itune * 1e6}]
testbench::figure noise_4m0_model_uv [expr {$noise * 1e6}]

# input at -40 dBc over the integrated noise, and at 1 dB compression
# when hd3 stays below -40 dBc up to the top of the scan, dynamic_range_db is not
# printed and the largest hd3 of the scan is, so that the row reads unmeasured
set rows [block::scan level $cards $fc]
set top [lindex $rows end]
testbench::figure hd3_max_dbc [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]]
testbench::figure scan_top_mv [expr {[lindex $top 0] * 1e3}]
try {
    set level [model::distortion_level $rows -40.0]
    testbench::figure level_40dbc_mv [expr {$level * 1e3}]
    testbench::figure dynamic_range_db [expr {20.0 * log10($level / sqrt(2.0) / $noise)}]
} trap {ASHTUNE MEAS NOTFOUND} {} {}
set level [model::compression_level $rows 1.0]
testbench::figure level_1db_mv [expr {$level * 1e3}]
testbench::figure dynamic_range_1db_db [expr {20.0 * log10($level / sqrt(2.0) / $noise)}]
