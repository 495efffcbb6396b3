package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases characteristics]
source [file join [file dirname $here] doc characteristics.tcl]

proc table {values} {
    global cases
    return [characteristics::table [characteristics::limits [file join $cases limits.toml]] \
        [characteristics::values [file join $cases $values]]]
}

test characteristics-1.1 {least, tt and greatest over the corners} -body {
    lindex [split [table values.csv] \n] 2
} -result {| centre at 4 uA | 1.49 | 2.05 | 2.67 | ≤ 3.00 | MHz | transistors, extracted core |}

test characteristics-1.2 {a negative least value and a two-sided limit} -body {
    lindex [split [table values.csv] \n] 3
} -result {| gain at centre | −0.40 | 0.31 | 0.48 | −3.00 to 1.00 | dB | transistors, extracted core |}

test characteristics-1.3 {mismatch samples give their count in place of tt} -body {
    lindex [split [table values.csv] \n] 4
} -result {| gain at centre, every mismatch sample | 0.27 | 3 samples | 0.41 | −3.00 to 1.00 | dB | transistors, extracted core |}

test characteristics-1.4 {a stretch row of the model without values} -body {
    lindex [split [table values.csv] \n] 5
} -result {| dynamic range (stretch) | not measured | | | ≥ 54.0 | dB | model |}

test characteristics-1.5 {the corners in the other order give the same row} -body {
    set values [characteristics::values [file join $cases values.csv]]
    dict set values gain [lreverse [dict get $values gain]]
    lindex [split [characteristics::table [characteristics::limits [file join $cases limits.toml]] $values] \n] 3
} -result {| gain at centre | −0.40 | 0.31 | 0.48 | −3.00 to 1.00 | dB | transistors, extracted core |}

test characteristics-1.6 {the table takes the marker's place} -body {
    characteristics::fill [file join $cases source.md] [file join $cases limits.toml] [file join $cases values.csv]
} -match glob -result "Datasheet\n\n| Parameter |*| dynamic range (stretch) |*\n\nend\n"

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
    characteristics::fill [file join $cases nomarker.md] [file join $cases limits.toml] [file join $cases values.csv]
} -returnCodes error -match glob -result {*0 times*}

cleanupTests
