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
        "xgin vddip 0 inp inn outp outn cma vbp vbpc vbpd vbnc gm_core n=2"
        "xres vddip 0 outp outn bp bn vcm vbp vbpc vbpd vbnc cma cma cmb cmb gyrator_core"
        "xterm vddip 0 outn outp outp outn cma vbp vbpc vbpd vbnc gm_core n=1"
        "xcapp1 outp 0 cap_cmim w=53.51u l=53.51u"
        "xcapp2 outp 0 cap_cmim w=53.51u l=53.51u"
        "xcapn1 outn 0 cap_cmim w=53.51u l=53.51u"
        "xcapn2 outn 0 cap_cmim w=53.51u l=53.51u"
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
