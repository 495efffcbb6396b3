package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases characteristics]
source [file join [file dirname $here] doc characteristics.tcl]

proc limits {} {
    global cases
    return [characteristics::limits [list [file join $cases limits.toml] [file join $cases config.toml]]]
}

proc table {values} {
    global cases
    return [characteristics::table [limits] [characteristics::values [file join $cases $values]]]
}

proc line {values index} {
    return [lindex [split [table $values] \n] $index]
}

test characteristics-1.1 {least, tt and greatest over the corners} -body {
    line values.csv 2
} -result {| centre at 4 uA | 1.49 | 2.05 | 2.67 | ≤ 3.00 | MHz | transistors, extracted core |}

test characteristics-1.2 {a negative least value and a two-sided limit} -body {
    line values.csv 3
} -result {| gain at centre | −0.40 | 0.31 | 0.48 | −3.00 to 1.00 | dB | transistors, extracted core |}

test characteristics-1.3 {mismatch samples give their count in place of tt} -body {
    line values.csv 4
} -result {| gain at centre, every mismatch sample | 0.27 | 3 samples | 0.41 | −3.00 to 1.00 | dB | transistors, extracted core |}

test characteristics-1.4 {a stretch row of the model without values} -body {
    line values.csv 5
} -result {| dynamic range (stretch) | not measured | | | ≥ 54.0 | dB | model |}

test characteristics-1.5 {the corners in the other order give the same row} -body {
    set values [characteristics::values [file join $cases values.csv]]
    dict set values gain [lreverse [dict get $values gain]]
    lindex [split [characteristics::table [limits] $values] \n] 3
} -result {| gain at centre | −0.40 | 0.31 | 0.48 | −3.00 to 1.00 | dB | transistors, extracted core |}

test characteristics-1.6 {the table takes the marker's place} -body {
    characteristics::fill [file join $cases source.md] \
        [list [file join $cases limits.toml] [file join $cases config.toml]] [file join $cases values.csv]
} -match glob -result "Datasheet\n\n| Parameter |*| dynamic range (stretch) |*\n\nend\n"

test characteristics-1.7 {a row judged at one corner shows that corner's value only} -body {
    line values.csv 6
} -result {| supply power, tt only | | 3.30 | | ≤ 6.00 | mW | transistors, extracted core |}

test characteristics-1.8 {a row of the configuration follows those of the limits, the netlist rows left out} -body {
    list [llength [split [table values.csv] \n]] [line values.csv 7]
} -result {8 {| phase of a 100 mV carrier against small signal (stretch) | −73.2 | −31.9 | −6.60 | −10.0 to 10.0 | deg | transistors, extracted core |}}

test characteristics-1.9 {a schematic run of one bench is labelled so, the other bench's rows are not} -body {
    list [line schematic.csv 2] [line schematic.csv 7]
} -result {{| centre at 4 uA | 1.49 | 2.05 | 2.67 | ≤ 3.00 | MHz | transistors, schematic |} {| phase of a 100 mV carrier against small signal (stretch) | −73.2 | −31.9 | −6.60 | −10.0 to 10.0 | deg | transistors, extracted core |}}

test characteristics-2.1 {a garbled value} -body {
    table garbled.csv
} -returnCodes error -match glob -result {*is not a number*}

test characteristics-2.2 {a line short of a field} -body {
    table short.csv
} -returnCodes error -match glob -result {*five fields*}

test characteristics-2.3 {a missing values file} -body {
    table missing.csv
} -returnCodes error -match glob -result {*cannot read*}

test characteristics-2.4 {a source without the marker} -body {
    characteristics::fill [file join $cases nomarker.md] \
        [list [file join $cases limits.toml] [file join $cases config.toml]] [file join $cases values.csv]
} -returnCodes error -match glob -result {*0 times*}

test characteristics-2.5 {values without the figure that names a bench's netlist} -body {
    table nolabel.csv
} -returnCodes error -match glob -result {*hold no extracted_hd3*}

test characteristics-2.6 {one bench on the extracted core at one corner and the schematic at another} -body {
    table mixed.csv
} -returnCodes error -match glob -result {*bench hd3 ran the extracted core at some corners and the schematic at others*}

test characteristics-2.7 {a transistor row whose bench no netlist row names} -body {
    characteristics::table [characteristics::limits [list [file join $cases limits.toml]]] \
        [characteristics::values [file join $cases values.csv]]
} -returnCodes error -match glob -result {*no row says which netlist bench ac ran*}

test characteristics-3.1 {a row of a loop-only bench needs no netlist row} -body {
    characteristics::Source {about {lock time from power-up (loop transistors)} figure acquire.lock_time_us} {}
} -result {{lock time from power-up} {transistors, loop blocks only}}

test characteristics-3.2 {a kind of source that is not known} -body {
    characteristics::Source {about {lock time from power-up (loop)} figure acquire.lock_time_us} {}
} -returnCodes error -match glob -result {*does not end with*}

cleanupTests
