lappend auto_path [file normalize [file join [file dirname [info script]] .. meas]]
package require ashtune

namespace eval testbench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable levels [list [file join $root netlist filter.sp] [file join $root netlist tuning_loop.sp] [file join $root netlist ashtune.sp]]
    variable tolerance 0.002

    # klu for the power-up that gives every run its nodesets (see powered); signal
    # transients run on the default solver, since with the loop's blocks off in the IP
    # klu's result for the blocker bench's 100 uV product moved by 1 degree between
    # windows where the default solver's held 0.0001 degree, in 78 s against 107 s
    variable transient_solver ".option klu"
    variable signal_solver ""

    # nodesets of this run's power-ups by tuning current, for the steps of a search
    variable powered {}

    # a search step within this fraction of a current already powered up starts its operating
    # point from that power-up's nodesets; its first steps lie 2 to 5% from the next ones
    variable near 0.1

    # the itune pin's lines beside its current source; the lock bench empties them, since
    # with lock_en high itune is open and the loop's current is all the bias tree gets
    variable pin [list "ritune vdd itune 20meg"]
}

# supply, tuning current and input drive
# vcm is copied by a bench buffer so that the 1 kohm sources do not load the divider
# a signal given as an expression (v = ...) becomes a behavioural source
proc testbench::sources {itune supply signal} {
    variable pin
    set source [expr {[string match "v =*" $signal] ? "bsig" : "vsig"}]
    return [join [list \
        "vdd vdd 0 $supply" \
        "vmeter vdd vddip 0" \
        "iitune vdd itune dc $itune" \
        {*}$pin \
        "citune itune 0 1p" \
        "ecm cmi 0 vcm 0 1" \
        "$source sig 0 $signal" \
        "ep sp cmi sig 0 0.5" \
        "en sn cmi sig 0 -0.5" \
        "rsp sp inp 1k" \
        "rsn sn inn 1k"] \n]
}

# ashtune with its 2 pF sampling load, tuned from itune with the loop off
proc testbench::dut {} {
    return [join [list \
        "xdut vddip 0 inp inn outp outn itune vcm 0 0 ashtune" \
        "xloadp outp 0 cap_cmim w=36.4u l=36.4u" \
        "xloadn outn 0 cap_cmim w=36.4u l=36.4u"] \n]
}

# node voltages 10 us after power-up, as nodesets
# the gyrator loops make the operating point so stiff that with some mismatch
# draws ngspice misses it from its own start, so every ac run starts from here
# with the supply current of the settled filter, without signal, in its own table
# with the step bounded to 10 ns, on klu and again on the default solver when klu fails:
# on klu, unbounded, it stopped with "timestep too small" on itune in one mismatch draw at
# tt, and at 50 ns at the nominal draw; with the tuning loop in the IP the default solver
# took seven times klu's time at ss_cold (104 against 15 s)
proc testbench::powered {tag itune {sparse 0}} {
    variable levels
    variable transient_solver
    variable powered
    set body [sources $itune "pwl(0 0 1u {vdd})" "dc 0"]\n[dut]
    set control "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append control "save allv i(vmeter)\ntran 100n 10u 9.8u 10n uic\nwrdata powered_$tag.txt allv\n"
    append control "wrdata supply_$tag.txt i(vmeter)\n.endc\n"
    if {$sparse || [catch {spice::run powered_$tag $body\n$transient_solver$control $levels}]} {
        spice::run powered_${tag}_sparse $body$control $levels
    }
    set supply [dict get [meas::read_table [file join $::env(SIGNOFF_DIR) supply_$tag.txt]] i(vmeter)]
    set nodesets [nodesets powered_$tag.txt]
    dict set powered $itune $nodesets
    return [list $nodesets [lindex $supply end]]
}

# nodesets of the power-up of this run nearest to a current, if it lies within near of it
proc testbench::near_start {itune} {
    variable powered
    variable near
    set best {}
    set distance $near
    dict for {current nodesets} $powered {
        set d [expr {abs($current / $itune - 1.0)}]
        if {$d <= $distance} {
            set distance $d
            set best $nodesets
        }
    }
    return $best
}

# the last node voltages of a table that saved allv, as nodesets
proc testbench::nodesets {name} {
    set lines {}
    dict for {node values} [meas::read_table [file join $::env(SIGNOFF_DIR) $name]] {
        if {[string first # $node] < 0 && $node ne "time"} {
            lappend lines ".nodeset v($node)=[lindex $values end]"
        }
    }
    return [join $lines \n]
}

# 1 Tohm from every node to ground for an operating point of the whole IP
# with lock_en low the loop's inner nodes hang between off devices, and without it the
# operating point at ff_cold and 4 uA failed; a transient on klu with it stopped with
# "timestep too small" at its last point, so only operating points and ac runs take it
proc testbench::shunt {} {
    return ".option rshunt=1e12"
}

# points are frequencies at which the complex response {re im} is taken exactly,
# since the sweep's grid is 1.2% wide and the phase near centre moves 13 degrees a percent
# with near set, a current close to one already powered up starts from its nodesets, and the
# result then holds no supply current (supply is empty), since that comes from a power-up
proc testbench::ac {tag itune {noise 0} {points {}} {near 0}} {
    variable levels
    set body "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append body "ac dec 200 300k 30meg\nlet gain = db(v(outp) - v(outn))\nwrdata ac_$tag.txt gain\n"
    if {$noise} {
        append body "noise v(outp,outn) vsig dec 200 300k 30meg\nsetplot noise1\nwrdata noise_$tag.txt inoise_spectrum\n"
    }
    set index 0
    foreach point $points {
        append body [format "ac lin 1 %.12g %.12g\n" $point $point]
        append body "let re = real(v(outp) - v(outn))\nlet im = imag(v(outp) - v(outn))\n"
        append body "wrdata point_${tag}_$index.txt re im\n"
        incr index
    }
    append body ".endc\n"

    # the operating point from klu's power-up nodesets, and from the default solver's
    # when it fails: at ss_hot tuned to 4.0 MHz klu's end state missed it
    # a search step near a current already powered up tries that power-up's nodesets first
    set circuit [sources $itune "dc {vdd}" "dc 0 ac 1"]\n[dut]
    set nodesets [expr {$near ? [near_start $itune] : {}}]
    if {$nodesets ne {} && ![catch {spice::run ac_${tag}_near $circuit\n$nodesets\n[shunt]$body $levels}]} {
        set supply {}
    } else {
        lassign [powered $tag $itune] nodesets supply
        if {[catch {spice::run ac_$tag $circuit\n$nodesets\n[shunt]$body $levels}]} {
            lassign [powered $tag $itune 1] nodesets supply
            spice::run ac_${tag}_sparse $circuit\n$nodesets\n[shunt]$body $levels
        }
    }
    set table [meas::read_table [file join $::env(SIGNOFF_DIR) ac_$tag.txt]]
    set result [meas::band [dict get $table frequency] [dict get $table gain]]
    dict set result freqs [dict get $table frequency]
    dict set result gains [dict get $table gain]
    dict set result supply $supply
    dict set result points {}
    set index 0
    foreach point $points {
        set response [meas::read_table [file join $::env(SIGNOFF_DIR) point_${tag}_$index.txt]]
        if {[llength [dict get $response re]] != 1} {
            error "testbench::ac: the response at $point Hz holds [llength [dict get $response re]] points, not one"
        }
        dict set result points $point [list [dict get $response re] [dict get $response im]]
        incr index
    }
    if {$noise} {
        set spectrum [meas::read_table [file join $::env(SIGNOFF_DIR) noise_$tag.txt]]
        dict set result noise [meas::noise [dict get $spectrum frequency] \
            [dict get $spectrum inoise_spectrum] [dict get $result flo] [dict get $result fhi]]
        dict set result noise_freqs [dict get $spectrum frequency]
        dict set result noise_density [dict get $spectrum inoise_spectrum]
    }
    return $result
}

# tuning current at which a figure reaches its target
# points is a dict itune -> figure; measure is called with a tag and a current
# and returns {figure result}; the search returns {itune result}
proc testbench::search {label target pointsVar measure tolerance} {
    upvar $pointsVar points
    for {set step 0} {$step < 6} {incr step} {
        set currents [lsort -real [dict keys $points]]
        set figures {}
        foreach current $currents {
            lappend figures [dict get $points $current]
        }
        set itune [meas::solve $currents $figures $target]
        set tag tune_${label}_$step
        lassign [{*}$measure $tag $itune] figure result
        dict set points $itune $figure
        if {abs($figure / $target - 1.0) < $tolerance} {
            return [list $itune $result]
        }
    }
    error "no tuning current brings the figure to $target within [expr {100 * $tolerance}]% after $step steps"
}

proc testbench::centre {noise exact tag itune} {
    set result [ac $tag $itune $noise $exact 1]
    return [list [dict get $result fc] $result]
}

# tuning current that sets a centre, from the points already swept
# the result holds the complex response at exactly the target frequency
proc testbench::tune {target pointsVar {noise 0}} {
    variable tolerance
    upvar $pointsVar points
    set label [format %.0fk [expr {$target / 1e3}]]
    return [search $label $target points [list testbench::centre $noise [list $target]] $tolerance]
}

# both tuning ends and the currents that set each target centre
# returns a dict target -> {itune result}, with the ends under 4e-6 and 32e-6
proc testbench::tuned {targets {noise {}}} {
    set points {}
    set found {}
    foreach itune {4e-6 32e-6} tag {end_4u end_32u} {
        set result [ac $tag $itune]
        dict set points $itune [dict get $result fc]
        dict set found $itune [list $itune $result]
    }
    foreach target $targets {
        dict set found $target [tune $target points [expr {$target in $noise}]]
    }
    return $found
}

# transient from power-up, sampled on a uniform grid, its time step bounded to step / divisor
# it starts from zero on every node (uic), as the supply does: with the loop's nodes all
# off at zero supply, klu missed that trivial operating point at ss_cold
proc testbench::transient {tag itune signal stop step saves {divisor 2}} {
    variable levels
    variable signal_solver
    set body [sources $itune "pwl(0 0 1u {vdd})" $signal]\n[dut]\n$signal_solver
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\nsave [join $saves { }]\n"
    append body "tran $step $stop 0 [expr {$step / double($divisor)}] uic\nlinearize\n"
    append body "wrdata tran_$tag.txt [join $saves { }]\n.endc\n"
    spice::run tran_$tag $body $levels
    return [meas::read_table [file join $::env(SIGNOFF_DIR) tran_$tag.txt]]
}

# differential output of a transient table
proc testbench::differential {table} {
    set output {}
    foreach p [dict get $table v(outp)] n [dict get $table v(outn)] {
        lappend output [expr {$p - $n}]
    }
    return $output
}

# the last count samples of a list
proc testbench::tail {values count} {
    if {[llength $values] < $count} {
        error "record of [llength $values] samples is shorter than $count"
    }
    return [lrange $values end-[expr {$count - 1}] end]
}

# time step, stop time and record length of a tone at the centre:
# 10 us to settle, then a coherent record of 20 cycles at 200 samples a cycle
proc testbench::tone_record {frequency} {
    set samples 200
    set cycles 20
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / $samples}]
    set stop [expr {(ceil(10e-6 / $period) + $cycles) * $period}]
    return [list $step $stop [expr {$samples * $cycles}]]
}

# hd3 of a tone at the centre, its time step bounded to the record's step / divisor
# returns the hd3, the output amplitude and every saved vector over the record
proc testbench::hd3 {tag itune frequency amplitude {saves {v(outp) v(outn)}} {divisor 2}} {
    lassign [tone_record $frequency] step stop count
    set table [transient $tag $itune "sin(0 $amplitude $frequency)" $stop $step $saves $divisor]
    set record {}
    dict for {name values} $table {
        dict set record $name [tail $values $count]
    }
    set output [differential $record]
    return [list [meas::hd3 $output $step $frequency] [meas::tone $output $step $frequency] $record]
}

# passband figures of an ac result: centre (MHz), gain, bandwidth and both rejections
proc testbench::passband {result} {
    set freqs [dict get $result freqs]
    set gains [dict get $result gains]
    set fc [dict get $result fc]
    return [list [expr {$fc / 1e6}] [dict get $result gain] [dict get $result fbw] \
        [meas::rejection $freqs $gains $fc 0.5] [meas::rejection $freqs $gains $fc 2.0]]
}

# a table for a record, with its comment lines first
proc testbench::table {name comments columns rows} {
    set lines {}
    foreach comment $comments {
        lappend lines "# $comment"
    }
    lappend lines [join $columns " "]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "testbench::table: row \"$row\" does not match the columns $columns"
        }
        lappend lines [join [lmap value $row {format %.6g $value}] " "]
    }
    set f [open [file join $::env(SIGNOFF_DIR) $name] w]
    puts $f [join $lines \n]
    close $f
}

proc testbench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# which gyrator_core a netlist holds: extracted when its devices carry
# pre_layout=0, as magic and the finger merge write them, schematic when
# it instantiates gm_core
proc testbench::core_netlist {{path {}}} {
    if {$path eq {}} {
        set path $::env(SIGNOFF_NETLIST)
    }
    if {[catch {open $path} f]} {
        error "testbench::core_netlist: cannot read \"$path\""
    }
    set text [read $f]
    close $f
    if {![regexp -nocase {(?:^|\n)\s*\.subckt\s+gyrator_core\s(.*?)\n\s*\.ends} $text -> body]} {
        error "testbench::core_netlist: \"$path\" defines no gyrator_core"
    }
    if {[regexp -nocase {(?:^|\n)\s*x\S*\s[^\n]*\mpre_layout\s*=\s*0} $body]} {
        return extracted
    }
    if {[regexp -nocase {(?:^|\n)\s*x\S*\s[^\n]*\mgm_core\M} $body]} {
        return schematic
    }
    error "testbench::core_netlist: the gyrator_core of \"$path\" is neither extracted nor schematic"
}

# words for record headers, and the figure core_extracted (1 or 0) that rows and the datasheet read
proc testbench::core_label {} {
    return [dict get {extracted "extracted gyrator core" schematic "schematic gyrator core"} [core_netlist]]
}

proc testbench::core_figure {} {
    figure core_extracted [expr {[core_netlist] eq "extracted"}]
}
