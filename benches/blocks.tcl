source [file join [file dirname [info script]] testbench.tcl]

namespace eval block {
    variable sizes {6 4 2}
    variable gyrator 6
    variable flat 10e3
    variable band {3e6 4e6}
    variable noise {10e3 3.5e6}
    variable filter [file join $testbench::root model filter.sp]

    # fitted range of each block's odd terms, peak differential input in volts,
    # swept in 80 steps each side; gm and g3 come from the inner quarter
    variable ranges {cell6 0.4 cell4 0.4 cell2 0.4 follower 0.8}
    variable points 80
    variable inner 0.25

    # differential inputs of the blocks in the model filter, each a p and n node
    variable inputs {
        cell4 {xdut.gi}
        cell6 {xdut.a1 xdut.a2 xdut.a3 xdut.b1 xdut.b2 xdut.b3}
        cell2 {xdut.t1 xdut.t3}
        follower {xdut.a3}
    }

    # odd-term fits of every card made, by deck name
    variable fits {}
}

# bias tree at the tuning current, with a buffered copy of vcm
proc block::supply {itune} {
    return [join [list \
        "vdd vdd 0 dc {vdd}" \
        "iitune vdd itune dc $itune" \
        "ritune vdd itune 20meg" \
        "citune itune 0 1p" \
        "xbias vdd 0 itune vbp vbpc vbpd vbnc vcm bias_tree" \
        "ecm cmi 0 vcm 0 1"] \n]
}

# differential drive about vcm plus shift, swept by vdrive, with the ac or transient terms on vinp and vinn
proc block::drive {input {shift 0}} {
    lassign $input p n
    return [join [list \
        "vdrive drive 0 dc 0" \
        "edrivep drivep cmi drive 0 0.5" \
        "edriven driven cmi drive 0 -0.5" \
        "vinp inp drivep dc $shift $p" \
        "vinn inn driven dc $shift $n"] \n]
}

# one gm_core with its outputs held and nothing else on them, inputs and
# outputs shifted from vcm by the two values of shift
# its dda senses a copy of the outputs through its own sources, so that
# the dda's gate admittance is read apart from the cell's
proc block::cell {itune size input {shift {0 0}}} {
    lassign $shift inputs outputs
    return [supply $itune]\n[drive $input $inputs]\n[join [list \
        "xcell vdd 0 inp inn outp outn cmc vbp vbpc vbpd vbnc vcm gm_core n=$size" \
        "vholdp outp cmi dc $outputs" \
        "vholdn outn cmi dc $outputs" \
        "vsensep sensep cmi dc $outputs" \
        "vsensen sensen cmi dc $outputs" \
        "xcmfb vdd 0 sensep sensen vcm cmc vbp vbpc cmfb_dda" \
        "hp np 0 vholdp 1" \
        "hn nn 0 vholdn 1"] \n]
}

# the same cell with the arguments in the order odd_terms calls them
proc block::shifted {itune size shift input} {
    return [cell $itune $size $input $shift]
}

# common mode of the nodes over vcm, where the dda holds the free outputs of a
# cell whose inputs sit at vcm
# the degeneration's gates sit on vcm, so the cells' gm follows this offset
proc block::level {tag itune size} {
    set name level_$tag
    set body [supply $itune]\n[drive {{} {}}]\n[join [list \
        "xcell vdd 0 inp inn outp outn cmc vbp vbpc vbpd vbnc vcm gm_core n=$size" \
        "xcmfb vdd 0 outp outn vcm cmc vbp vbpc cmfb_dda"] \n]
    append body "\n.control\nop\nlet shift = 0.5 * (v(outp) + v(outn)) - v(cmi)\nprint shift\n.endc\n"
    return [dict get [Values $name [spice::run $name $body] shift] shift]
}

# the follower pair into its 2 pF sampling load
proc block::follower {itune input} {
    return [supply $itune]\n[drive $input]\n[join [list \
        "xbuffer vdd 0 inp inn outp outn vbp sf_buffer" \
        "xloadp outp 0 cap_cmim w=36.4u l=36.4u" \
        "xloadn outn 0 cap_cmim w=36.4u l=36.4u" \
        "iinjp 0 outp dc 0" \
        "iinjn 0 outn dc 0"] \n]
}

proc block::Values {name text keys} {
    set values [spice::values $text]
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "block: $name printed no $key"
        }
    }
    return $values
}

proc block::Table {name} {
    return [meas::read_table [file join $::env(SIGNOFF_DIR) $name.txt]]
}

# small-signal terms of gm_core: y21, y11, noise, then y22 and the dda's gates
proc block::cell_terms {tag itune size {shift {0 0}}} {
    variable flat
    variable band
    variable noise
    set name cell${size}_$tag
    set body [cell $itune $size {"ac 0.5" "ac 0.5 180"} $shift]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\nop\nlet level = v(vcm)\nprint level\n"
    append body "noise v(np,nn) vinp dec 20 1k 10meg\nsetplot noise1\nwrdata ${name}_noise.txt onoise_spectrum\n"
    append body "ac dec 100 10k 10meg\n"
    append body "let y21 = i(vholdp) - i(vholdn)\nlet y11 = i(vinn) - i(vinp)\n"
    append body "let y21r = real(y21)\nlet y21i = imag(y21)\nlet y11i = imag(y11)\n"
    append body "wrdata ${name}_in.txt y21r y21i y11i\n"
    foreach source {vinp vinn} {
        append body "alter @$source\[acmag\] = 0\n"
    }
    foreach source {vholdp vholdn vsensep vsensen} {
        append body "alter @$source\[acmag\] = 0.5\n"
    }
    append body "alter @vholdn\[acphase\] = 180\nalter @vsensen\[acphase\] = 180\n"
    append body "ac dec 100 10k 10meg\n"
    append body "let y22 = i(vholdn) - i(vholdp)\nlet ydda = i(vsensen) - i(vsensep)\n"
    append body "let y22r = real(y22)\nlet y22i = imag(y22)\nlet yddai = imag(ydda)\n"
    append body "wrdata ${name}_out.txt y22r y22i yddai\n.endc\n"
    set values [Values $name [spice::run $name $body] level]

    set in [Table ${name}_in]
    set out [Table ${name}_out]
    set spectrum [Table ${name}_noise]
    set freqs [dict get $in frequency]
    set gm [meas::at $freqs [dict get $in y21r] $flat]
    if {$gm <= 0.0} {
        error "block: $name gives a transconductance of $gm S"
    }
    lassign $band f1 f2
    lassign $noise low high
    lassign [model::noise_terms [dict get $spectrum frequency] [dict get $spectrum onoise_spectrum] \
        $gm [expr {$::env(SIGNOFF_TEMP) + 273.15}] $low $high] gamma corner
    set terms [dict create \
        gm $gm \
        cm [expr {-[model::capacitance $freqs [dict get $in y21i] $f1 $f2]}] \
        go [model::conductance [dict get $out frequency] [dict get $out y22r] $f1 $f2] \
        cout [model::capacitance [dict get $out frequency] [dict get $out y22i] $f1 $f2] \
        cin [model::capacitance $freqs [dict get $in y11i] $f1 $f2] \
        vcm [dict get $values level] \
        gamma $gamma \
        fcorner $corner]
    set dda [model::capacitance [dict get $out frequency] [dict get $out yddai] $f1 $f2]
    return [list $terms $dda]
}

# gain, output resistance and input capacitance of the follower pair
proc block::follower_terms {tag itune} {
    variable flat
    variable band
    set name follower_$tag
    set body [follower $itune {"ac 0.5" "ac 0.5 180"}]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\nop\nlet level = v(outp)\nprint level\n"
    append body "ac dec 100 10k 10meg\n"
    append body "let gain = real(v(outp) - v(outn))\nlet y11i = imag(i(vinn) - i(vinp))\n"
    append body "wrdata ${name}_in.txt gain y11i\n"
    append body "alter @vinp\[acmag\] = 0\nalter @vinn\[acmag\] = 0\n"
    append body "alter @iinjp\[acmag\] = 0.5\nalter @iinjn\[acmag\] = 0.5\nalter @iinjn\[acphase\] = 180\n"
    append body "ac dec 100 10k 10meg\nlet zout = real(v(outp) - v(outn))\n"
    append body "wrdata ${name}_out.txt zout\n.endc\n"
    set values [Values $name [spice::run $name $body] level]

    set in [Table ${name}_in]
    set out [Table ${name}_out]
    set freqs [dict get $in frequency]
    lassign $band f1 f2
    return [dict create \
        a1 [meas::at $freqs [dict get $in gain] $flat] \
        rout [meas::at [dict get $out frequency] [dict get $out zout] $flat] \
        cin [model::capacitance $freqs [dict get $in y11i] $f1 $f2] \
        vcm [dict get $values level]]
}

# odd terms from a dc sweep of the differential input over +/- range
# reltol is tightened for the sweep because at 1e-4 newton stops with steps of
# about 3e-10 A in the current, a few percent of the cubic of a cell at ss_hot
proc block::odd_terms {name circuit probe range} {
    variable points
    variable inner
    variable fits
    set body [{*}$circuit {{} {}}]
    append body "\n.control\noption reltol=1e-6\nset wr_singlescale\nset wr_vecnames\n"
    append body [format "dc vdrive %.12g %.12g %.12g\n" -$range $range [expr {$range / $points}]]
    append body "let response = $probe\nwrdata $name.txt response\n.endc\n"
    spice::run $name $body
    set table [Table $name]
    set fit [model::odd_fit [dict get $table v-sweep] [dict get $table response] $range \
        [expr {$inner * $range}]]
    dict set fits $name $fit
    return [lmap key {c3 c5 c7} {dict get $fit $key}]
}

# model cards of every cell at one tuning current
# with linear, the odd terms are left at zero, since only the centre is wanted
proc block::cards {tag itune {linear 1}} {
    variable sizes
    variable ranges
    variable gyrator
    set cards {}

    # every cell's outputs sit at the nodes' level, and the gyrator cells' inputs too;
    # the attenuated cells' gates are biased at vcm
    set level [level $tag $itune $gyrator]
    foreach size $sizes {
        set shift [list [expr {$size == $gyrator ? $level : 0.0}] $level]
        lassign [cell_terms $tag $itune $size $shift] terms dda
        if {!$linear} {
            lassign [odd_terms cell${size}_${tag}_dc [list block::shifted $itune $size $shift] \
                "i(vholdp) - i(vholdn)" [dict get $ranges cell$size]] g3 g5 g7
            dict set terms g3 $g3
            dict set terms g5 $g5
            dict set terms g7 $g7
        }
        lappend cards [model::card cell$size gm_cell $terms]
        set vcm [dict get $terms vcm]
    }
    set terms [follower_terms $tag $itune]
    if {!$linear} {
        lassign [odd_terms follower_${tag}_dc [list block::follower $itune] "v(outp) - v(outn)" \
            [dict get $ranges follower]] a3 a5 a7
        dict set terms a3 $a3
        dict set terms a5 $a5
        dict set terms a7 $a7
    }
    lappend cards [model::card follower buffer $terms]
    lappend cards [format ".param cdda=%.8g vcmlevel=%.8g" $dda $vcm]
    return [join $cards \n]
}

# model filter with the testbench's drive and load
proc block::filter {cards signal} {
    return [join [list $cards \
        "vcm cmi 0 dc {vcmlevel}" \
        "[expr {[string match "v =*" $signal] ? "bsig" : "vsig"}] sig 0 $signal" \
        "ep sp cmi sig 0 0.5" \
        "en sn cmi sig 0 -0.5" \
        "rsp sp inp 1k" \
        "rsn sn inn 1k" \
        "xdut inp inn outp outn filter_model" \
        "xloadp outp 0 cap_cmim w=36.4u l=36.4u" \
        "xloadn outn 0 cap_cmim w=36.4u l=36.4u"] \n]
}

proc block::ac {tag cards {noise 0}} {
    variable filter
    set name model_ac_$tag
    set body [filter $cards "dc 0 ac 1"]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    if {$noise} {
        append body "noise v(outp,outn) vsig dec 200 300k 30meg\nsetplot noise1\n"
        append body "wrdata ${name}_noise.txt inoise_spectrum\n"
    }
    append body "ac dec 200 300k 30meg\nlet gain = db(v(outp) - v(outn))\nwrdata $name.txt gain\n.endc\n"
    spice::run $name $body [list $filter]
    set table [Table $name]
    set result [meas::band [dict get $table frequency] [dict get $table gain]]
    dict set result freqs [dict get $table frequency]
    dict set result gains [dict get $table gain]
    if {$noise} {
        set spectrum [Table ${name}_noise]
        dict set result noise [meas::noise [dict get $spectrum frequency] \
            [dict get $spectrum inoise_spectrum] [dict get $result flo] [dict get $result fhi]]
    }
    return $result
}

# differential output of the model filter on a uniform grid, and the largest
# differential swing at the input of each block over the whole run
proc block::transient {tag cards signal stop step} {
    variable filter
    variable inputs
    set name model_tran_$tag
    set body [filter $cards $signal]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append body [format "tran %.15g %.15g 0 %.15g\n" $step $stop [expr {$step / 4.0}]]
    set nodes [lsort -unique [concat {*}[dict values $inputs]]]
    set keys {}
    foreach node $nodes {
        set key swing_[string map {. _} $node]
        append body "let $key = vecmax(abs(v(${node}p) - v(${node}n)))\nprint $key\n"
        lappend keys $key
    }
    append body "let output = v(outp) - v(outn)\nlinearize output\nwrdata $name.txt output\n.endc\n"
    set values [Values $name [spice::run $name $body [list $filter]] $keys]
    set swings {}
    dict for {block list} $inputs {
        dict set swings $block [tcl::mathfunc::max {*}[lmap node $list {
            dict get $values swing_[string map {. _} $node]
        }]]
    }
    return [list [dict get [Table $name] output] $swings]
}

# share of its fitted range that the busiest block used
proc block::reach {swings} {
    variable ranges
    return [lindex [model::reach $swings $ranges] 1]
}

# hd3 of the model filter at one input level at its centre, on the testbench's record
# returns the hd3, the output amplitude and the blocks' swings
proc block::hd3 {tag cards fc level} {
    lassign [testbench::tone_record $fc] step stop count
    lassign [transient hd3_$tag $cards "sin(0 $level $fc)" $stop $step] output swings
    set output [testbench::tail $output $count]
    return [list [meas::hd3 $output $step $fc] [meas::tone $output $step $fc] $swings]
}

# two tones of level peak each after settle seconds, then a coherent record of
# periods periods of their common grid, half their spacing, at 2000 samples a period
# returns the record, its time step and the blocks' swings
proc block::tones {tag cards f1 f2 level settle periods} {
    set grid [expr {0.5 * abs($f2 - $f1)}]
    foreach f [list $f1 $f2] {
        if {abs($f / $grid - round($f / $grid)) > 1e-6 * $f / $grid} {
            error "block::tones: $f Hz is not a multiple of the grid of $grid Hz"
        }
    }
    set step [expr {1.0 / (2000 * $grid)}]
    set count [expr {2000 * $periods}]
    set stop [expr {(ceil($settle / $step) + $count) * $step}]
    set signal [format "v = %.10g * (sin(2 * pi * %.10g * time) + sin(2 * pi * %.10g * time))" \
        $level $f1 $f2]
    lassign [transient $tag $cards $signal $stop $step] output swings
    return [list [testbench::tail $output $count] $step $swings]
}

# centre of the model at one tuning current, for the search
proc block::centre {tag itune} {
    set cards [cards $tag $itune]
    set result [ac $tag $cards]
    return [list [dict get $result fc] $result]
}

# model tuned to a centre, its cards with the odd terms
proc block::tune {target pointsVar} {
    upvar $pointsVar points
    set label [format %.0fk [expr {$target / 1e3}]]
    lassign [testbench::search $label $target points block::centre $testbench::tolerance] itune
    return [list $itune [cards tuned_$label $itune 0]]
}

# hd3, output amplitude and reach from 50 mV up in quarter octaves to 400 mV,
# the highest level at which the transistors are recorded beside the model
proc block::scan {tag cards fc} {
    set rows {}
    for {set step 0} {$step <= 12} {incr step} {
        set level [expr {0.05 * 2.0 ** ($step / 4.0)}]
        lassign [hd3 ${tag}_[format %.0fm [expr {$level * 1e3}]] $cards $fc $level] hd3 output swings
        lappend rows [list $level $hd3 $output [reach $swings]]
    }
    return $rows
}
