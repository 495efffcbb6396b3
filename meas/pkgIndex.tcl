package ifneeded ashtune 1.0 [list apply {{dir} {
    source [file join $dir meas.tcl]
    source [file join $dir lock.tcl]
    source [file join $dir spice.tcl]
    source [file join $dir model.tcl]
}} $dir]
