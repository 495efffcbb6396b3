source [file join [file dirname [info script]] testbench.tcl]

# The core stands in for the filter in testbench's power-up and ac runs. Its
# A nodes are named outp and outn, so testbench::ac measures them. Only the
# drawn core comes from the configuration's netlist; its drive, termination
# and bias are the schematic blocks of the filter, included here as fixtures.
# The schematic core already carries gm_core, which must not be defined twice.
set testbench::levels [list [file join $testbench::root netlist bias_tree.sp]]
set netlist [open $env(SIGNOFF_NETLIST)]
if {![regexp -nocase -line {^\s*\.subckt\s+gm_core\s} [read $netlist]]} {
    lappend testbench::levels [file join $testbench::root netlist gm_core.sp]
}
close $netlist

# resonator 1 of the filter with the node capacitance of the whole filter
proc testbench::dut {} {
    return [join {
        "xbias vddip 0 itune vbp vbpc vbpd vbnc vcm bias_tree"
        "xgin vddip 0 gip gin outp outn cma vbp vbpc vbpd vbnc vcm gm_core n=4"
        "xcinsp inp gip cap_cmim w=20u l=20u"
        "xcinsn inn gin cap_cmim w=20u l=20u"
        "xcinhp gip 0 cap_cmim w=19.4u l=19.4u"
        "xcinhn gin 0 cap_cmim w=19.4u l=19.4u"
        "xrinp gip vcm 0 rhigh w=0.5u l=367.5u"
        "xrinn gin vcm 0 rhigh w=0.5u l=367.5u"
        "xres vddip 0 outp outn bp bn vcm vbp vbpc vbpd vbnc cma cma cmb cmb gyrator_core"
        "xterm vddip 0 tp tn outp outn cma vbp vbpc vbpd vbnc vcm gm_core n=2"
        "xctsp outn tp cap_cmim w=20u l=20u"
        "xctsn outp tn cap_cmim w=20u l=20u"
        "xcthp tp 0 cap_cmim w=17.9u l=17.9u"
        "xcthn tn 0 cap_cmim w=17.9u l=17.9u"
        "xrtp tp vcm 0 rhigh w=0.5u l=367.5u"
        "xrtn tn vcm 0 rhigh w=0.5u l=367.5u"
        "xcapp1 outp 0 cap_cmim w=52.63u l=52.63u"
        "xcapp2 outp 0 cap_cmim w=52.63u l=52.63u"
        "xcapn1 outn 0 cap_cmim w=52.63u l=52.63u"
        "xcapn2 outn 0 cap_cmim w=52.63u l=52.63u"
        "xccp outp 0 cap_cmim w=28.3u l=28.3u"
        "xccn outn 0 cap_cmim w=28.3u l=28.3u"
        "xcbp1 bp 0 cap_cmim w=57.26u l=57.26u"
        "xcbp2 bp 0 cap_cmim w=57.26u l=57.26u"
        "xcbn1 bn 0 cap_cmim w=57.26u l=57.26u"
        "xcbn2 bn 0 cap_cmim w=57.26u l=57.26u"
        "xpap outp 0 cparasitic c=40f"
        "xpan outn 0 cparasitic c=40f"
        "xpbp bp 0 cparasitic c=30f"
        "xpbn bn 0 cparasitic c=30f"
    } \n]
}

set result [testbench::ac core_32u 32e-6]
testbench::figure f0_32u_mhz [expr {[dict get $result fc] / 1e6}]
