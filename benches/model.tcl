source [file join [file dirname [info script]] blocks.tcl]

# model against transistors at both tuning ends, from linear cards
set points {}
set transistors {}
foreach itune {4e-6 32e-6} label {4u 32u} {
    lassign [block::centre end_$label $itune] model result
    set fc [dict get [testbench::ac end_$label $itune] fc]
    dict set points $itune $model
    dict set transistors $itune $fc
    testbench::figure fc_${label}_model_mhz [expr {$model / 1e6}]
    testbench::figure fc_${label}_transistors_mhz [expr {$fc / 1e6}]
    testbench::figure fc_${label}_error_pct [expr {100.0 * abs($model / $fc - 1.0)}]
}
testbench::core_figure

# model and transistors tuned to 3.0 and 4.0 MHz
# the model's current seeds the transistors' search as a point on the target,
# which their first step measures and replaces
foreach target {3e6 4e6} label {3m0 4m0} {
    lassign [block::tune $target points] itune cards($label)
    set response($label) [block::ac tuned_$label $cards($label) 1]
    dict set transistors $itune $target
    lassign [testbench::tune $target transistors [expr {$label eq "4m0"}]] current found

    testbench::figure itune_${label}_model_ua [expr {$itune * 1e6}]
    testbench::figure itune_${label}_transistors_ua [expr {$current * 1e6}]
    foreach {key name unit} {gain gain db fbw fbw pct} {
        set ours [dict get $response($label) $key]
        set theirs [dict get $found $key]
        testbench::figure ${name}_${label}_model_$unit $ours
        testbench::figure ${name}_${label}_transistors_$unit $theirs
        testbench::figure ${name}_${label}_diff_$unit [expr {$ours - $theirs}]
    }
    testbench::figure noise_${label}_model_uv [expr {[dict get $response($label) noise] * 1e6}]
    if {$label eq "4m0"} {
        set theirs [dict get $found noise]
        testbench::figure noise_4m0_transistors_uv [expr {$theirs * 1e6}]
        testbench::figure noise_4m0_diff_uv [expr {([dict get $response(4m0) noise] - $theirs) * 1e6}]
    }
}
testbench::figure odd_fit_residual_pct \
    [expr {100.0 * [tcl::mathfunc::max {*}[lmap fit [dict values $block::fits] {dict get $fit residual}]]}]

# in-band im3 of two tones 1.25% of the target either side of it, and the reach
# the record starts after 15 us because the tones' start rings down with about
# 2 us tuned to 3.0 MHz, which moves the products by 0.3 dB at 7 us
proc intermodulation {label cards f1 f2 level} {
    set tag im3_${label}_[format %.4g [expr {$level * 1e3}]]
    lassign [block::tones $tag $cards $f1 $f2 $level 15e-6 1] record step swings
    return [list [meas::im3 $record $step $f1 $f2] [block::reach $swings]]
}

# loss of a tone at the centre against the small-signal gain, and the reach
proc compression {label cards fc gain level} {
    set tag compression_${label}_[format %.4g [expr {$level * 1e3}]]
    lassign [block::hd3 $tag $cards $fc $level] hd3 output swings
    return [list [expr {$gain - [meas::db [expr {$output / $level}]]}] [block::reach $swings]]
}

# dynamic range: one tone's rms at -40 dBc of in-band im3, or at 1 dB compression,
# over the input noise of the -3 dB band at the same tuning
# a level that the search cannot reach inside the fitted range is reported and not
# printed, so that the figures above stand
foreach label {4m0 3m0} target {4e6 3e6} name {dynamic_range_db dynamic_range_3m0_db} {
    set noise [dict get $response($label) noise]
    set half [expr {0.0125 * $target}]
    set search [list intermodulation $label $cards($label) \
        [expr {$target - $half}] [expr {$target + $half}]]
    try {
        lassign [model::level_search $search -40.0 0.01 40.0 0.05] level
        testbench::figure level_im3_${label}_mv [expr {$level * 1e3}]
        testbench::figure $name [expr {20.0 * log10($level / sqrt(2.0) / $noise)}]
    } trap {ASHTUNE MODEL NOTFOUND} {message} {
        puts "model: no im3 level tuned to $label: $message"
    }

    set fc [dict get $response($label) fc]
    set search [list compression $label $cards($label) $fc [dict get $response($label) gain]]
    try {
        lassign [model::level_search $search 1.0 0.1 3.0 0.02] level
        testbench::figure level_1db_${label}_mv [expr {$level * 1e3}]
        testbench::figure dynamic_range_1db_${label}_db [expr {20.0 * log10($level / sqrt(2.0) / $noise)}]
    } trap {ASHTUNE MODEL NOTFOUND} {message} {
        puts "model: no 1 dB compression level tuned to $label: $message"
    }
}
