source [file join [file dirname [info script]] testbench.tcl]

namespace eval headroom {
    variable kinds {sg13_hv_nmos sg13_hv_pmos}
    variable passives {rppd rhigh cap_cmim cparasitic}

    # device groups by cell and instance name, first match wins
    variable groups {
        gm_core {xtailp xtailn} "gm tail"
        gm_core {xtailcp xtailcn} "gm tail cascode"
        gm_core {xinp xinn} "input pair"
        gm_core {xdegp xdegn} "degeneration in triode"
        gm_core {xcasn xcasp} "drain cascode"
        gm_core {xlcasn xlcasp} "load cascode"
        gm_core {xloadn xloadp} "load"
        cmfb_dda {xtaila xtailb} "dda tail"
        cmfb_dda {xtailac xtailbc} "dda tail cascode"
        cmfb_dda {xsensep xsensen xrefp xrefn} "dda sense pair"
        cmfb_dda xdiode "dda diode"
        bias_tree * "bias tree"
        sf_buffer {xfollowp xfollown} "follower"
        sf_buffer {xbiasp xbiasn} "follower source"
    }
}

# subcircuits of a netlist text: name -> list of {instance subcircuit}
proc headroom::subcircuits {text} {
    set joined [regsub -all {\n\+} $text " "]
    set result {}
    set current ""
    foreach line [split $joined \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set result $current {}
            }
            .ends {
                set current ""
            }
            x* {
                if {$current eq ""} {
                    continue
                }
                set cell ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    set cell $word
                }
                dict lappend result $current [list [lindex $words 0] $cell]
            }
        }
    }
    return $result
}

# every kit transistor under an instance: list of {path cell instance kind}
proc headroom::devices {subcircuits instance cell} {
    variable kinds
    variable passives
    if {![dict exists $subcircuits $cell]} {
        error "headroom: subcircuit $cell of $instance is not defined"
    }
    set result {}
    foreach child [dict get $subcircuits $cell] {
        lassign $child name type
        set path $instance.$name
        if {$type in $kinds} {
            lappend result [list $path $cell $name $type]
        } elseif {$type ni $passives} {
            lappend result {*}[devices $subcircuits $path $type]
        }
    }
    return $result
}

proc headroom::group {cell name} {
    variable groups
    foreach {owner names label} $groups {
        if {$owner ne $cell} {
            continue
        }
        foreach pattern $names {
            if {[string match $pattern $name]} {
                return $label
            }
        }
    }
    error "headroom: no device group for $name in $cell"
}

# ngspice's name for an operating-point value of a kit transistor
proc headroom::vector {device value} {
    lassign $device path cell name kind
    return "@n.$path.n$kind\[$value\]"
}

# least vds - vdss of each group from printed values: group -> {margin path}
proc headroom::margins {values devices} {
    set least {}
    foreach device $devices {
        set label [group [lindex $device 1] [lindex $device 2]]
        set found {}
        foreach value {vds vdss} {
            set key [string tolower [vector $device $value]]
            if {![dict exists $values $key]} {
                error "headroom: no $value printed for [lindex $device 0]"
            }
            lappend found [dict get $values $key]
        }
        lassign $found vds vdss
        if {$vdss <= 0.0} {
            error "headroom: vdss of [lindex $device 0] is $vdss V"
        }
        set margin [expr {$vds - $vdss}]
        if {![dict exists $least $label] || $margin < [lindex [dict get $least $label] 0]} {
            dict set least $label [list $margin [lindex $device 0]]
        }
    }
    if {![dict size $least]} {
        error "headroom: no devices to judge"
    }
    return $least
}

proc headroom::contents {path} {
    set f [open $path r]
    try {
        return [read $f]
    } finally {
        close $f
    }
}

# every transistor of the filter under the bench's xdut
# the tuning loop is off in this bench, so its devices are not judged here
proc headroom::inventory {} {
    set text [contents $::env(SIGNOFF_NETLIST)]
    foreach level $testbench::levels {
        append text \n [contents $level]
    }
    return [devices [subcircuits $text] xdut.xfilter filter]
}

# operating point at the end of a 30 us power-up transient
# the kit's devices keep their last state after tran, so print reads that point
# steps of 100 ns stopped at ss_cold and 4 uA just after the supply ramp
# (timestep too small at itune), so the step is held to 10 ns; on klu the transient
# at ff_cold and 32 uA ran on for 30 minutes, so it stays on the default solver
proc headroom::operate {tag itune devices} {
    set body [testbench::sources $itune "pwl(0 0 1u {vdd})" "dc 0"]\n[testbench::dut]
    append body "\n.control\nsave v(outp) v(outn)\ntran 100n 30u 0 10n\n"
    foreach device $devices {
        append body "print [vector $device vds] [vector $device vdss]\n"
    }
    append body ".endc\n"
    set text [spice::run op_$tag $body $testbench::levels]
    return [margins [spice::values $text] $devices]
}

# small-signal resistance of the vcm pin, a 1 A ac current at 1 kHz into it
proc headroom::resistance {tag itune} {
    set body [testbench::sources $itune "dc {vdd}" "dc 0"]\n[testbench::dut]\n[lindex [testbench::powered $tag $itune] 0]\n[testbench::shunt]
    append body "\nivcm 0 vcm dc 0 ac 1\n.control\nac lin 1 1k 1k\nlet rout = mag(v(vcm))\nprint rout\n.endc\n"
    set values [spice::values [spice::run vcm_$tag $body $testbench::levels]]
    if {![dict exists $values rout] || [dict get $values rout] <= 0.0} {
        error "headroom: vcm_$tag printed no positive rout"
    }
    return [dict get $values rout]
}

proc headroom::main {} {
    set devices [inventory]
    set found [testbench::tuned {3e6 3.5e6 4e6}]
    set points [list 4u 4e-6 3m0 3e6 3m5 3.5e6 4m0 4e6 32u 32e-6]
    set table {}
    foreach {label key} $points {
        set itune [lindex [dict get $found $key] 0]
        testbench::figure itune_${label}_ua [expr {$itune * 1e6}]
        dict set table $label [operate $label $itune $devices]
    }
    set itune [lindex [dict get $found 3.5e6] 0]
    testbench::figure vcm_rout_kohm [expr {[resistance vcm $itune] / 1e3}]

    dict for {label least} $table {
        dict for {group entry} $least {
            lassign $entry margin path
            set name [string map {" " _} $group]
            testbench::figure margin_${name}_${label}_mv [expr {$margin * 1e3}]
            puts "# $group at $label: least at $path"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    headroom::main
}
