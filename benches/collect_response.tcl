namespace eval collect {
    variable command "make responses"
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc collect::Number {token where} {
    variable number
    if {![regexp $number $token] || !(abs(double($token)) <= 1.7976931348623157e308)} {
        error "$where: \"$token\" is not a number"
    }
    return [expr {double($token)}]
}

# a table that the response bench writes: # lines, one header line, rows
# returns a dict with notes (label -> numbers of a "# label n ..." line),
# names and columns (name -> values)
proc collect::parse {path} {
    variable number
    if {![file isfile $path]} {
        error "no table $path"
    }
    set f [open $path r]
    try {
        set lines [split [string trimright [read $f] \n] \n]
    } finally {
        close $f
    }

    # notes
    set notes {}
    set index 0
    while {$index < [llength $lines] && [string index [lindex $lines $index] 0] eq "#"} {
        set words [regexp -all -inline {\S+} [string range [lindex $lines $index] 1 end]]
        set values {}
        foreach word [lrange $words 1 end] {
            if {![regexp $number $word]} {
                set values {}
                break
            }
            lappend values [expr {double($word)}]
        }
        if {[llength $values] > 0} {
            dict set notes [lindex $words 0] $values
        }
        incr index
    }

    # header
    set names [regexp -all -inline {\S+} [lindex $lines $index]]
    if {[lindex $names 0] ne "f_hz"} {
        error "$path line [expr {$index + 1}]: header must begin with f_hz, found \"[lindex $lines $index]\""
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path line [expr {$index + 1}]: a column name appears twice"
    }
    foreach name $names {
        dict set columns $name {}
    }

    # rows
    set count 0
    foreach line [lrange $lines $index+1 end] {
        incr index
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != [llength $names]} {
            error "$path line [expr {$index + 1}]: [llength $tokens] columns, expected [llength $names]"
        }
        foreach name $names token $tokens {
            dict lappend columns $name [Number $token "$path line [expr {$index + 1}]"]
        }
        incr count
    }
    if {$count < 2} {
        error "$path: fewer than two rows"
    }
    set previous {}
    foreach frequency [dict get $columns f_hz] {
        if {$frequency <= 0.0 || ($previous ne {} && $frequency <= $previous)} {
            error "$path: frequencies are not positive and rising at $frequency Hz"
        }
        set previous $frequency
    }
    return [dict create notes $notes names $names columns $columns]
}

proc collect::column {table name path} {
    if {![dict exists $table columns $name]} {
        error "$path: no column $name"
    }
    return [dict get $table columns $name]
}

# numbers of a # line, one per data column
proc collect::note {table label path} {
    if {![dict exists $table notes $label]} {
        error "$path: no \"# $label\" line"
    }
    set values [dict get $table notes $label]
    set expected [expr {[llength [dict get $table names]] - 1}]
    if {[llength $values] != $expected} {
        error "$path: \"# $label\" holds [llength $values] values for $expected columns"
    }
    return $values
}

proc collect::same_grid {reference table path} {
    set ours [dict get $reference columns f_hz]
    set theirs [dict get $table columns f_hz]
    if {[llength $ours] != [llength $theirs]} {
        error "$path: [llength $theirs] frequencies, the first table has [llength $ours]"
    }
    foreach a $ours b $theirs {
        if {abs($a - $b) > 1e-9 * $a} {
            error "$path: frequency $b Hz where the first table has $a Hz"
        }
    }
}

# one label for the netlist of every table, from their "# core_extracted 0|1" lines
proc collect::netlist {tables paths} {
    set flags {}
    dict for {corner kinds} $tables {
        dict for {kind table} $kinds {
            set path [dict get $paths $corner $kind]
            if {![dict exists $table notes core_extracted] || [dict get $table notes core_extracted] ni {0.0 1.0}} {
                error "$path: no \"# core_extracted 0|1\" line"
            }
            dict set flags [dict get $table notes core_extracted] $path
        }
    }
    if {[dict size $flags] != 1} {
        error "[dict get $flags 1.0] ran the extracted core and [dict get $flags 0.0] the schematic"
    }
    return [expr {[dict keys $flags] == 1.0 ? "transistors, extracted gyrator core" : "transistors, schematic gyrator core"}]
}

proc collect::listed {label values format} {
    set words [list # $label]
    foreach value $values {
        lappend words [format $format $value]
    }
    return [join $words " "]
}

# record lines: sentence, command, date, notes, header, rows
proc collect::record {sentence notes names frequencies columns format} {
    variable command
    set lines [list "# $sentence" "# command: $command" \
        "# date: [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"]
    lappend lines {*}$notes [join $names " "]
    set row 0
    foreach frequency $frequencies {
        set words [list [format %.10g $frequency]]
        foreach column $columns {
            lappend words [format $format [lindex $column $row]]
        }
        lappend lines [join $words " "]
        incr row
    }
    return $lines
}

# folders is a list of corner -> folder holding response.txt and noise.txt,
# tt first; returns a dict of record file name -> lines
proc collect::records {folders} {
    if {[lindex $folders 0] ne "tt"} {
        error "the first corner must be tt, got \"[lindex $folders 0]\""
    }
    foreach {corner folder} $folders {
        if {![regexp {^[a-z0-9_]+$} $corner]} {
            error "\"$corner\" is not a corner name"
        }
        foreach kind {response noise} {
            set path [file join $folder $kind.txt]
            dict set tables $corner $kind [parse $path]
            dict set paths $corner $kind $path
        }
    }
    set corners [dict keys $tables]
    if {[llength $corners] * 2 != [llength $folders]} {
        error "a corner is given twice"
    }
    set reference [dict get $tables tt response]
    set source [netlist $tables $paths]

    # every curve at tt
    set path [dict get $paths tt response]
    set names [dict get $reference names]
    set columns {}
    foreach name [lrange $names 1 end] {
        lappend columns [column $reference $name $path]
    }
    dict set result response_tt.txt [record \
        "differential gain (dB) of ashtune against frequency at 4 uA, 32 uA and the tuning currents that set 3.0, 3.5 and 4.0 MHz, $source, tt" \
        [list [listed itune_ua [note $reference itune_ua $path] %.4f] \
            [listed fc_mhz [note $reference fc_mhz $path] %.5f]] \
        $names [dict get $reference columns f_hz] $columns %.4f]

    # the 3.5 MHz curve of each corner
    set names f_hz
    set columns {}
    set currents {}
    set centres {}
    foreach corner $corners {
        set table [dict get $tables $corner response]
        set path [dict get $paths $corner response]
        same_grid $reference $table $path
        set position [lsearch -exact [dict get $table names] g_3m5]
        if {$position < 0} {
            error "$path: no column g_3m5"
        }
        lappend names g_$corner
        lappend columns [column $table g_3m5 $path]
        lappend currents [lindex [note $table itune_ua $path] $position-1]
        lappend centres [lindex [note $table fc_mhz $path] $position-1]
    }
    dict set result response_corners.txt [record \
        "differential gain (dB) of ashtune tuned to 3.5 MHz at each corner, $source" \
        [list [listed itune_ua $currents %.4f] [listed fc_mhz $centres %.5f]] \
        $names [dict get $reference columns f_hz] $columns %.4f]

    # noise density tuned to 4.0 MHz
    set names f_hz
    set notes {itune_ua {} fc_mhz {} flo_mhz {} fhi_mhz {} noise_uvrms {}}
    set columns {}
    set grid [dict get $tables tt noise]
    foreach corner $corners {
        set table [dict get $tables $corner noise]
        set path [dict get $paths $corner noise]
        same_grid $grid $table $path
        lappend names n_$corner
        lappend columns [column $table n_4m0 $path]
        if {[llength [dict get $table names]] != 2} {
            error "$path: expected the columns f_hz n_4m0"
        }
        foreach label {itune_ua fc_mhz noise_uvrms} {
            dict lappend notes $label [note $table $label $path]
        }
        if {![dict exists $table notes band_mhz] || [llength [dict get $table notes band_mhz]] != 2} {
            error "$path: no \"# band_mhz flo fhi\" line"
        }
        lassign [dict get $table notes band_mhz] flo fhi
        dict lappend notes flo_mhz $flo
        dict lappend notes fhi_mhz $fhi
    }
    set lines {}
    foreach {label format} {itune_ua %.4f fc_mhz %.5f flo_mhz %.5f fhi_mhz %.5f noise_uvrms %.2f} {
        lappend lines [listed $label [dict get $notes $label] $format]
    }
    dict set result noise_4m0.txt [record \
        "input-referred noise density (nV/sqrt(Hz)) of ashtune tuned to 4.0 MHz at each corner, with the bench's 1 kohm sources, noise_uvrms integrated from flo to fhi, $source" \
        $lines $names [dict get $grid columns f_hz] $columns %.6g]
    return $result
}

proc collect::main {arguments} {
    if {[llength $arguments] < 2} {
        puts stderr "usage: collect_response.tcl RECORDS tt=FOLDER \[CORNER=FOLDER ...\]"
        return 2
    }
    set folders {}
    foreach argument [lrange $arguments 1 end] {
        if {![regexp {^([^=]+)=(.+)$} $argument -> corner folder]} {
            puts stderr "collect_response: \"$argument\" is not CORNER=FOLDER"
            return 2
        }
        lappend folders $corner $folder
    }
    set target [lindex $arguments 0]

    # nothing is written unless every table was read
    if {[catch {records $folders} result]} {
        puts stderr "collect_response: $result"
        return 1
    }
    dict for {name lines} $result {
        set path [file join $target $name]
        set f [open $path.tmp w]
        try {
            puts $f [join $lines \n]
        } finally {
            close $f
        }
    }
    dict for {name lines} $result {
        set path [file join $target $name]
        file rename -force $path.tmp $path
        puts "collect_response: wrote $path"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [collect::main $argv]
}
