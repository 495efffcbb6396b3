package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches testbench.tcl]

# a centre that rises as the square root of the current, 3.0 MHz at 7 uA
proc root_law {tag itune} {
    return [list [expr {3e6 * sqrt($itune / 7e-6)}] $tag]
}

# a figure that jumps between two values, so no step meets the target
proc stuck {tag itune} {
    return [list [expr {$itune < 10e-6 ? 2e6 : 5e6}] $tag]
}

test search-1.1 {the current that sets 3.0 MHz on a square-root law} -body {
    set points [dict create 4e-6 [lindex [root_law a 4e-6] 0] 32e-6 [lindex [root_law b 32e-6] 0]]
    lassign [testbench::search 3000k 3e6 points root_law 0.002] itune result
    concat [expr {abs($itune / 7e-6 - 1.0) < 0.004 ? {} : "itune $itune"}] \
        [expr {[string match tune_3000k_* $result] ? {} : "tag $result"}]
} -result {}

test search-1.2 {a falling figure is searched as well} -body {
    set points [dict create 4e-6 8.0 32e-6 1.0]
    lassign [testbench::search fall 2.0 points {apply {{tag itune} {list [expr {32e-6 / $itune}] {}}}} 0.002] itune
    expr {abs($itune / 16e-6 - 1.0) < 0.004}
} -result 1

test search-2.1 {a target outside the swept figures} -body {
    set points [dict create 4e-6 2e6 32e-6 5e6]
    testbench::search high 9e6 points root_law 0.002
} -returnCodes error -match glob -result {*not bracketed*}

test search-2.2 {a figure that never comes within tolerance} -body {
    set points [dict create 4e-6 2e6 32e-6 5e6]
    testbench::search stuck 3e6 points stuck 0.002
} -returnCodes error -match glob -result {*after 6 steps*}

test tail-1.1 {the last samples of a record} -body {
    testbench::tail {1 2 3 4 5} 2
} -result {4 5}

test tail-2.1 {a record shorter than asked} -body {
    testbench::tail {1 2} 3
} -returnCodes error -match glob -result {*shorter than 3*}

# power-up nearest to a search step

test near_start-1.1 {the nearest power-up within 10%, in either order} -body {
    set testbench::powered [dict create 4e-6 four 7.75e-6 low 8.0e-6 high 32e-6 top]
    set first [testbench::near_start 7.44e-6]
    set testbench::powered [dict create 8.0e-6 high 7.75e-6 low 32e-6 top]
    list $first [testbench::near_start 7.44e-6] [testbench::near_start 7.95e-6]
} -cleanup {
    set testbench::powered {}
} -result {low low high}

test near_start-1.2 {none within 10%: a step 4% off a current is near, one 12% off is not} -body {
    set testbench::powered [dict create 10e-6 ten]
    list [testbench::near_start 10.4e-6] [testbench::near_start 11.2e-6] [testbench::near_start 8.8e-6]
} -cleanup {
    set testbench::powered {}
} -result {ten {} {}}

test near_start-2.1 {no power-up yet} -body {
    testbench::near_start 7e-6
} -result {}

# sources at the itune pin

test sources-1.1 {the pin's 20 Mohm in every deck, none with the pin emptied, the current source in both} -setup {
    set saved $testbench::pin
} -body {
    set host [testbench::sources 12e-6 "dc 3.3" "dc 0"]
    set testbench::pin {}
    set open [testbench::sources 12e-6 "dc 3.3" "dc 0"]
    list [regexp -line {^ritune vdd itune 20meg$} $host] [regexp {ritune} $open] \
        [regexp -line {^iitune vdd itune dc 12e-6$} $open] \
        [expr {[llength [split $host \n]] - [llength [split $open \n]]}] [regexp {\n\n} $open]
} -cleanup {
    set testbench::pin $saved
} -result {1 0 1 1 0}

# netlist of the gyrator core

set netlists [file join $here cases netlist]

test core_netlist-1.1 {a merged extraction and a schematic, in either order of their cells} -body {
    list [testbench::core_netlist [file join $netlists extracted.spice]] \
        [testbench::core_netlist [file join $netlists schematic.spice]]
} -result {extracted schematic}

test core_netlist-2.1 {a gyrator_core of neither kind} -body {
    testbench::core_netlist [file join $netlists neither.spice]
} -returnCodes error -match glob -result {*neither extracted nor schematic*}

test core_netlist-2.2 {a netlist without gyrator_core} -body {
    testbench::core_netlist [file join $here cases rc_table.sp]
} -returnCodes error -match glob -result {*defines no gyrator_core*}

test core_netlist-2.3 {a missing netlist} -body {
    testbench::core_netlist [file join $netlists missing.spice]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
