source [file join [file dirname [info script]] testbench.tcl]

namespace eval gm_block {
    variable pi 3.14159265358979323846
    variable capacitance 10e-12
    variable tolerance 1e-3
    variable sweep {4e-6 5.66e-6 8e-6 11.3e-6 16e-6 22.6e-6 32e-6}

    # the middle node of the filter swings 1.39 times a 100 mV input
    variable swing 0.14
    variable step 0.004
}

# bias, drive, cell, its node and the next cell
# the held runs put a source on each output at its free operating point, so the
# dda still sets cmc while the cell sees an ac short and the source carries its
# current. their ac terms drive the whole node for y22, load included.
# a 1 F capacitor in place of the sources stalls the transient (timestep too small).
proc gm_block::circuit {itune size input hold} {
    set lines [list \
        "vdd vdd 0 dc {vdd}" \
        "iitune vdd itune dc $itune" \
        "ritune vdd itune 20meg" \
        "citune itune 0 1p" \
        "xbias vdd 0 itune vbp vbpc vbpd vbnc vcm bias_tree" \
        "ecm cmi 0 vcm 0 1" \
        {*}[drive $input] \
        "vsupply vdd vcell dc 0" \
        "xcell vcell 0 inp inn outp outn cmc vbp vbpc vbpd vbnc vcm gm_core n=$size" \
        "xcmfb vdd 0 outp outn vcm cmc vbp vbpc cmfb_dda" \
        "xcapp1 outp 0 cap_cmim w=57.26u l=57.26u" \
        "xcapp2 outp 0 cap_cmim w=57.26u l=57.26u" \
        "xcapn1 outn 0 cap_cmim w=57.26u l=57.26u" \
        "xcapn2 outn 0 cap_cmim w=57.26u l=57.26u" \
        "xwirep outp 0 cparasitic c=30f" \
        "xwiren outn 0 cparasitic c=30f" \
        "xnext vdd 0 outn outp nextp nextn cmnext vbp vbpc vbpd vbnc vcm gm_core n=6" \
        "xcmfbnext vdd 0 nextp nextn vcm cmnext vbp vbpc cmfb_dda" \
        "xcapnextp1 nextp 0 cap_cmim w=57.26u l=57.26u" \
        "xcapnextp2 nextp 0 cap_cmim w=57.26u l=57.26u" \
        "xcapnextn1 nextn 0 cap_cmim w=57.26u l=57.26u" \
        "xcapnextn2 nextn 0 cap_cmim w=57.26u l=57.26u"]
    if {[llength $hold]} {
        lassign $hold level ac
        lappend lines "vholdp outp 0 dc [lindex $level 0] [lindex $ac 0]"
        lappend lines "vholdn outn 0 dc [lindex $level 1] [lindex $ac 1]"
    }
    return [join $lines \n]
}

# two ac or transient sources, or one swept differential source for a dc transfer
proc gm_block::drive {input} {
    if {$input eq "swept"} {
        return [list "vdiff diff 0 dc 0" "einp inp cmi diff 0 0.5" "einn inn cmi diff 0 -0.5"]
    }
    return [list "vinp inp cmi dc 0 [lindex $input 0]" "vinn inn cmi dc 0 [lindex $input 1]"]
}

# free operating point: output levels and tail current
proc gm_block::bias {tag itune size} {
    set name op_$tag
    set body [circuit $itune $size {{} {}} {}]
    append body "\n.control\nsave v(outp) v(outn) i(vsupply)\nop\n"
    append body "let outp = v(outp)\nlet outn = v(outn)\nlet tail = i(vsupply)\n"
    append body "print outp\nprint outn\nprint tail\n.endc\n"
    set values [spice::values [spice::run $name $body]]
    set result {}
    foreach key {outp outn tail} {
        if {![dict exists $values $key]} {
            error "gm_block: $name printed no $key"
        }
        dict set result $key [dict get $values $key]
    }
    return $result
}

# y21 or y22 from 10 kHz to 4 MHz in 10 kHz steps, with the tail current
proc gm_block::admittance {tag itune size port} {
    switch -- $port {
        y21 {
            set input {"ac 0.5" "ac 0.5 180"}
            set drive {{} {}}
            set sign ""
        }
        y22 {
            set input {{} {}}
            set drive {"ac 0.5" "ac 0.5 180"}
            set sign -
        }
        default {
            error "gm_block::admittance: unknown port \"$port\""
        }
    }
    set name ${port}_$tag
    set point [bias ${port}_$tag $itune $size]
    set level [list [dict get $point outp] [dict get $point outn]]
    set body [circuit $itune $size $input [list $level $drive]]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append body "save i(vholdp) i(vholdn)\nac lin 400 10k 4meg\n"
    append body "let y = $sign\(i(vholdp) - i(vholdn))\nlet yr = real(y)\nlet yi = imag(y)\n"
    append body "wrdata $name.txt yr yi\n.endc\n"
    spice::run $name $body

    set table [meas::read_table [file join $::env(SIGNOFF_DIR) $name.txt]]
    set result [dict create tail [dict get $point tail]]
    foreach key {frequency yr yi} {
        dict set result $key [dict get $table $key]
    }
    dict set result gm [lindex [dict get $table yr] 0]
    if {[dict get $result tail] <= 0.0 || ($port eq "y21" && [dict get $result gm] <= 0.0)} {
        error "gm_block: $name gives a tail current of [dict get $result tail] A\
            and a low-frequency Re($port) of [dict get $result gm] S"
    }
    return $result
}

proc gm_block::at {result f} {
    set freqs [dict get $result frequency]
    set re [meas::at $freqs [dict get $result yr] $f]
    set im [meas::at $freqs [dict get $result yi] $f]
    return [list $re $im]
}

# tuning current for gm = 2 pi f C, refined until gm is within tolerance
proc gm_block::transconductance {tag itune} {
    set result [admittance $tag $itune 6 y21]
    return [list [dict get $result gm] $result]
}

proc gm_block::tune {target pointsVar} {
    variable pi
    variable capacitance
    variable tolerance
    upvar $pointsVar points
    set goal [expr {2.0 * $pi * $target * $capacitance}]
    set label [format %.0fk [expr {$target / 1e3}]]
    return [testbench::search $label $goal points gm_block::transconductance $tolerance]
}

# differential output current for a differential sine, coherent record
proc gm_block::distortion {tag itune size frequency amplitude} {
    set samples 200
    set cycles 20
    set settle 5
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / $samples}]
    set stop [expr {($cycles + $settle) * $period}]
    set half [expr {0.5 * $amplitude}]
    set input [list "sin(0 $half $frequency)" "sin(0 -$half $frequency)"]
    set name hd3_$tag
    set point [bias hd3_$tag $itune $size]
    set level [list [dict get $point outp] [dict get $point outn]]
    set body [circuit $itune $size $input [list $level {{} {}}]]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append body "save i(vholdp) i(vholdn)\n"
    append body [format "tran %.15g %.15g 0 %.15g\n" $step $stop [expr {$step / 4.0}]]
    append body "let current = i(vholdp) - i(vholdn)\nlinearize current\n"
    append body "wrdata $name.txt current\n.endc\n"
    spice::run $name $body

    set table [meas::read_table [file join $::env(SIGNOFF_DIR) $name.txt]]
    set current [dict get $table current]
    set record [testbench::tail $current [expr {$samples * $cycles}]]
    return [meas::hd3 $record $step $frequency]
}

# gm compression at a peak differential swing against small signal, in percent,
# from the describing function of the held cell's dc transfer
proc gm_block::compression {tag itune size swing} {
    variable step
    set name transfer_$tag
    set point [bias transfer_$tag $itune $size]
    set level [list [dict get $point outp] [dict get $point outn]]
    set body [circuit $itune $size swept [list $level {{} {}}]]
    set limit [expr {2.0 * $swing}]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
    append body "save i(vholdp) i(vholdn)\n"
    append body [format "dc vdiff %.6g %.6g %.6g\n" -$limit $limit $step]
    append body "let current = i(vholdp) - i(vholdn)\nwrdata $name.txt current\n.endc\n"
    spice::run $name $body

    set table [meas::read_table [file join $::env(SIGNOFF_DIR) $name.txt]]
    set inputs [dict get $table [lindex [dict keys $table] 0]]
    set current [dict get $table current]
    set small [meas::describing $inputs $current $step]
    set large [meas::describing $inputs $current $swing]
    return [expr {100.0 * ($large / $small - 1.0)}]
}

# gm over the tuning range
set points {}
foreach itune $gm_block::sweep {
    set result [gm_block::admittance [format "sweep_%.2fu" [expr {$itune * 1e6}]] $itune 6 y21]
    dict set points $itune [dict get $result gm]
}

# excess phase and output conductance at 3.0 and 4.0 MHz
foreach target {3e6 4e6} label {3m0 4m0} {
    lassign [gm_block::tune $target points] itune y21
    set gm [dict get $y21 gm]
    set y22 [gm_block::admittance $label $itune 6 y22]
    lassign [gm_block::at $y21 [lindex [dict get $y21 frequency] 0]] re0 im0
    lassign [gm_block::at $y21 $target] re im
    set phase [expr {-1e3 * (atan2($im, $re) - atan2($im0, $re0))}]
    set gds [expr {1e3 * [lindex [gm_block::at $y22 $target] 0] / $gm}]
    testbench::figure itune_${label}_ua [expr {$itune * 1e6}]
    testbench::figure phase_${label}_mrad $phase
    testbench::figure gds_${label}_mrad $gds
    testbench::figure net_${label}_mrad [expr {$phase - $gds}]
    set tuned($label) [list $itune $y21]
}

# tuning ratio of the cell and its compression at the node swing of a 100 mV input
testbench::figure gm_ratio_32u_4u [expr {[dict get $points 32e-6] / [dict get $points 4e-6]}]
foreach label {3m0 4m0} {
    lassign $tuned($label) itune
    testbench::figure compression_cell_${label}_pct [gm_block::compression $label $itune 6 $gm_block::swing]
}

# distortion at the 3.0 MHz current
lassign $tuned(3m0) itune
testbench::figure hd3_cell_3m0_dbc [gm_block::distortion 3m0 $itune 6 3e6 0.1]

# scaling with n at the 4.0 MHz current
lassign $tuned(4m0) itune large
set small [gm_block::admittance unit $itune 1 y21]
testbench::figure gm_ratio [expr {[dict get $large gm] / [dict get $small gm]}]
testbench::figure tail_ratio [expr {[dict get $large tail] / [dict get $small tail]}]
