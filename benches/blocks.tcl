source [file join [file dirname [info script]] testbench.tcl]

namespace eval block {
    variable sizes {6 2 1}
    variable flat 10e3
    variable band {3e6 4e6}
    variable noise {10e3 3.5e6}
    variable levels {0.1 0.2}
    variable frequency 1e6
    variable follower_levels {0.4 0.8}
    variable follower_frequency 25e3
    variable filter [file join $testbench::root model filter.sp]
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

# one gm_core with its outputs held at vcm and nothing else on them
# its dda senses a copy of the outputs through its own sources, so that
# the dda's gate admittance is read apart from the cell's
proc block::cell {itune size input} {
    lassign $input p n
    return [supply $itune]\n[join [list \
        "vinp inp cmi dc 0 $p" \
        "vinn inn cmi dc 0 $n" \
        "xcell vdd 0 inp inn outp outn cmc vbp vbpc vbpd vbnc gm_core n=$size" \
        "vholdp outp cmi dc 0" \
        "vholdn outn cmi dc 0" \
        "vsensep sensep cmi dc 0" \
        "vsensen sensen cmi dc 0" \
        "xcmfb vdd 0 sensep sensen vcm cmc vbp vbpc cmfb_dda" \
        "hp np 0 vholdp 1" \
        "hn nn 0 vholdn 1"] \n]
}

# the follower pair into its 2 pF sampling load
proc block::follower {itune input} {
    lassign $input p n
    return [supply $itune]\n[join [list \
        "vinp inp cmi dc 0 $p" \
        "vinn inn cmi dc 0 $n" \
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
proc block::cell_terms {tag itune size} {
    variable flat
    variable band
    variable noise
    set name cell${size}_$tag
    set body [cell $itune $size {"ac 0.5" "ac 0.5 180"}]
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

# odd terms from the third harmonic at two levels, coherent record after 5 cycles
proc block::odd_terms {tag circuit probe levels frequency} {
    set samples 200
    set cycles 10
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / $samples}]
    set stop [expr {($cycles + 5) * $period}]
    set thirds {}
    foreach level $levels {
        set name ${tag}_[format %.0fm [expr {$level * 1e3}]]
        set half [expr {0.5 * $level}]
        set body [{*}$circuit [list "sin(0 $half $frequency)" "sin(0 -$half $frequency)"]]
        append body "\n.control\nset wr_singlescale\nset wr_vecnames\n"
        append body [format "tran %.15g %.15g 0 %.15g\n" $step $stop [expr {$step / 4.0}]]
        append body "let response = $probe\nlinearize response\nwrdata $name.txt response\n.endc\n"
        spice::run $name $body
        set record [testbench::tail [dict get [Table $name] response] [expr {$samples * $cycles}]]
        lappend thirds [lindex [model::third $record $step $frequency] 1]
    }
    return [model::odd_terms $levels $thirds]
}

# model cards of every cell at one tuning current
# with linear, the odd terms are left at zero, since only the centre is wanted
proc block::cards {tag itune {linear 1}} {
    variable sizes
    variable levels
    variable frequency
    variable follower_levels
    variable follower_frequency
    set cards {}
    foreach size $sizes {
        lassign [cell_terms $tag $itune $size] terms dda
        if {!$linear} {
            lassign [odd_terms cell${size}_$tag [list block::cell $itune $size] \
                "i(vholdp) - i(vholdn)" $levels $frequency] g3 g5
            dict set terms g3 $g3
            dict set terms g5 $g5
        }
        lappend cards [model::card cell$size gm_cell $terms]
        set vcm [dict get $terms vcm]
    }
    set terms [follower_terms $tag $itune]
    if {!$linear} {
        lassign [odd_terms follower_$tag [list block::follower $itune] "v(outp) - v(outn)" \
            $follower_levels $follower_frequency] a3 a5
        dict set terms a3 $a3
        dict set terms a5 $a5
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

# differential output of the model filter on a uniform grid
proc block::transient {tag cards signal stop step} {
    variable filter
    set name model_tran_$tag
    set body [filter $cards $signal]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append body [format "tran %.15g %.15g 0 %.15g\n" $step $stop [expr {$step / 4.0}]]
    append body "let output = v(outp) - v(outn)\nlinearize output\nwrdata $name.txt output\n.endc\n"
    spice::run $name $body [list $filter]
    return [dict get [Table $name] output]
}

# hd3 of the model filter at one input level at its centre, on the testbench's record
# returns the hd3 and the output amplitude
proc block::hd3 {tag cards fc level} {
    lassign [testbench::tone_record $fc] step stop count
    set output [testbench::tail [transient hd3_$tag $cards "sin(0 $level $fc)" $stop $step] $count]
    return [list [meas::hd3 $output $step $fc] [meas::tone $output $step $fc]]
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

# hd3 and output amplitude from 50 mV up in quarter octaves
# the scan ends at 400 mV, the highest level at which the transistors are
# recorded beside the model, because higher up the model's polynomial folds back
proc block::scan {tag cards fc} {
    set rows {}
    for {set step 0} {$step <= 12} {incr step} {
        set level [expr {0.05 * 2.0 ** ($step / 4.0)}]
        lassign [hd3 ${tag}_[format %.0fm [expr {$level * 1e3}]] $cards $fc $level] hd3 output
        lappend rows [list $level $hd3 $output]
    }
    return $rows
}
