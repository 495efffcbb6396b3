package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] benches collect_response.tcl]
set cases [file join $here cases response]
source $script

# tt and ss_hot hold three frequencies with distinct values in every column;
# every other folder is ss_hot's table with one fault, named by the folder
proc folders {args} {
    set result {}
    foreach corner $args {
        set folder [lindex [split $corner :] end]
        lappend result [lindex [split $corner :] 0] [file join $::cases $folder]
    }
    return $result
}

# record lines without the date line, which must be well formed
proc undated {lines} {
    set date [lindex $lines 2]
    if {![regexp {^# date: \d{4}-\d\d-\d\d \d\d:\d\d UTC$} $date]} {
        return [list "bad date line: $date"]
    }
    return [lreplace $lines 2 2]
}

test collect-1.1 {the 3.5 MHz curve of each corner, with its current and centre} -body {
    undated [dict get [collect::records [folders tt ss_hot]] response_corners.txt]
} -result [list \
    {# differential gain (dB) of ashtune tuned to 3.5 MHz at each corner, transistors, extracted gyrator core} \
    {# command: make responses} \
    {# itune_ua 10.0000 20.0000} \
    {# fc_mhz 3.50000 3.50100} \
    {f_hz g_tt g_ss_hot} \
    {1000000 -45.0000 -44.1234} \
    {3500000 0.2500 0.1250} \
    {10000000 -40.0000 -39.5000}]

test collect-1.2 {every curve at tt, columns in the bench's order} -body {
    lrange [undated [dict get [collect::records [folders tt ss_hot]] response_tt.txt]] 2 end
} -result [list \
    {# itune_ua 4.0000 32.0000 7.5000 10.0000 12.5000} \
    {# fc_mhz 2.00000 6.00000 3.00000 3.50000 4.00000} \
    {f_hz g_4u0 g_32u0 g_3m0 g_3m5 g_4m0} \
    {1000000 -30.0000 -60.0000 -40.0000 -45.0000 -50.0000} \
    {3500000 -20.0000 -25.0000 -3.0000 0.2500 -3.0000} \
    {10000000 -50.0000 -10.0000 -45.0000 -40.0000 -35.0000}]

test collect-1.3 {noise density of each corner with its band and integral} -body {
    lrange [undated [dict get [collect::records [folders tt ss_hot]] noise_4m0.txt]] 2 end
} -result [list \
    {# itune_ua 12.5000 24.0000} \
    {# fc_mhz 4.00000 4.00100} \
    {# flo_mhz 3.65000 3.60000} \
    {# fhi_mhz 4.35000 4.40000} \
    {# noise_uvrms 147.00 181.00} \
    {f_hz n_tt n_ss_hot} \
    {1000000 100 110} \
    {3500000 150 181.5} \
    {10000000 120 130}]

test collect-1.4 {tt alone gives one column in each corner record} -body {
    set records [collect::records [folders tt]]
    list [lindex [dict get $records response_corners.txt] end] [lindex [dict get $records noise_4m0.txt] end]
} -result {{10000000 -40.0000} {10000000 120}}

test collect-1.5 {columns follow the order of the corners after tt} -body {
    set records [collect::records [folders tt ss_cold:ss_hot ss_hot]]
    lrange [undated [dict get $records response_corners.txt]] 4 5
} -result {{f_hz g_tt g_ss_cold g_ss_hot} {1000000 -45.0000 -44.1234 -44.1234}}

test collect-2.1 {a token that is not a number} -body {
    collect::records [folders tt ss_hot:garbled]
} -returnCodes error -match glob -result {*garbled*response.txt line 7: "-3O.0000" is not a number}

test collect-2.2 {a row with a column missing} -body {
    collect::records [folders tt ss_hot:short_row]
} -returnCodes error -match glob -result {*line 7: 5 columns, expected 6}

test collect-2.3 {no line of currents} -body {
    collect::records [folders tt ss_hot:no_itune]
} -returnCodes error -match glob -result {*no "# itune_ua" line}

test collect-2.4 {a corner on another frequency grid} -body {
    collect::records [folders tt ss_hot:shifted]
} -returnCodes error -match glob -result {*frequency 3600000.0 Hz where the first table has 3500000.0 Hz}

test collect-2.5 {a missing noise table} -body {
    collect::records [folders tt ss_hot:no_noise]
} -returnCodes error -match glob -result {no table *no_noise*noise.txt}

test collect-2.6 {an empty table} -body {
    collect::records [folders tt ss_hot:empty]
} -returnCodes error -match glob -result {*header must begin with f_hz*}

test collect-2.7 {no header line} -body {
    collect::records [folders tt ss_hot:no_header]
} -returnCodes error -match glob -result {*header must begin with f_hz*}

test collect-2.8 {no noise band} -body {
    collect::records [folders tt ss_hot:no_band]
} -returnCodes error -match glob -result {*no "# band_mhz flo fhi" line}

test collect-2.9 {a missing corner folder} -body {
    collect::records [list tt [file join $cases tt] ss_hot [file join $cases absent]]
} -returnCodes error -match glob -result {no table *absent*}

test collect-2.10 {tt not given first} -body {
    collect::records [folders ss_hot tt]
} -returnCodes error -result {the first corner must be tt, got "ss_hot"}

test collect-2.11 {a corner given twice} -body {
    collect::records [folders tt ss_hot ss_hot]
} -returnCodes error -result {a corner is given twice}

test collect-3.1 {the command writes the three records and exits 0} -setup {
    set target [makeDirectory collect_good]
} -body {
    exec [info nameofexecutable] $script $target tt=[file join $cases tt] ss_hot=[file join $cases ss_hot]
    lsort [glob -tails -directory $target *]
} -cleanup {
    removeDirectory collect_good
} -result {noise_4m0.txt response_corners.txt response_tt.txt}

test collect-3.2 {a garbled corner exits 1 and writes nothing} -setup {
    set target [makeDirectory collect_bad]
} -body {
    set code [catch {
        exec [info nameofexecutable] $script $target tt=[file join $cases tt] ss_hot=[file join $cases garbled]
    } message options]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [glob -nocomplain -tails -directory $target *]
} -cleanup {
    removeDirectory collect_bad
} -result {1 CHILDSTATUS 1 {}}

test collect-1.6 {every table from a schematic run gives the schematic label} -body {
    lindex [dict get [collect::records [folders tt:tt_schematic ss_hot:schematic]] noise_4m0.txt] 0
} -result {# input-referred noise density (nV/sqrt(Hz)) of ashtune tuned to 4.0 MHz at each corner, with the bench's 1 kohm sources, noise_uvrms integrated from flo to fhi, transistors, schematic gyrator core}

test collect-2.12 {a table that does not say which netlist it ran} -body {
    collect::records [folders tt ss_hot:no_netlist]
} -returnCodes error -match glob -result {*no_netlist*: no "# core_extracted 0|1" line}

test collect-2.13 {a schematic corner beside an extracted tt} -body {
    collect::records [folders tt ss_hot:schematic]
} -returnCodes error -match glob -result {*ran the extracted core and *schematic* the schematic}

cleanupTests
