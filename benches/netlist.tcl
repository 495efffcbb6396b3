source [file join [file dirname [info script]] testbench.tcl]

testbench::core_figure
