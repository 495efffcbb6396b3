package require Tcl 8.6

namespace eval ::model {
    namespace export odd_fit reach capacitance conductance noise_terms card level_search
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979323846
}

proc ::model::Fail {kind msg} {
    return -code error -level 2 -errorcode [list ASHTUNE MODEL $kind] $msg
}

# gm, g3, g5 and g7 of the odd part of a transfer swept symmetrically about zero
# gm and g3 are fitted to the points up to inner alone, then g5 and g7 to every point
# up to range with those two held. A single fit over a range where the pair steers
# most of its tail gives up the small-signal cubic for the large-signal shape
# (inner equal to range is that single fit).
# returns c1 c3 c5 c7 and residual, the largest error over the largest odd value
proc ::model::odd_fit {voltages values range inner} {
    set xs [meas::Axis $voltages "odd_fit: voltages" 2 0]
    set ys [meas::Nums $values "odd_fit: values" 2]
    meas::SameLength $xs voltages $ys values
    set range [meas::Num $range "odd_fit: range"]
    set inner [meas::Num $inner "odd_fit: inner"]
    if {!($inner > 0.0 && $inner <= $range)} {
        Fail INPUT "odd_fit: inner ($inner) must lie above 0 and at most at the range ($range)"
    }
    set slack [expr {1e-6 * $range}]
    if {[lindex $xs 0] > -$range + $slack || [lindex $xs end] < $range - $slack} {
        Fail INPUT "odd_fit: the sweep from [lindex $xs 0] to [lindex $xs end] does not reach\
            +/- $range"
    }

    # odd part, each positive point against its mirror
    set positive {}
    set negative {}
    foreach x $xs y $ys {
        if {abs($x) > $range + $slack || abs($x) <= $slack} {
            continue
        }
        if {$x > 0.0} {
            lappend positive $x $y
        } elseif {$x < 0.0} {
            set negative [linsert $negative 0 $x $y]
        }
    }
    if {[llength $positive] != [llength $negative]} {
        Fail INPUT "odd_fit: [expr {[llength $positive] / 2}] points above zero against\
            [expr {[llength $negative] / 2}] below, the sweep is not symmetric"
    }
    set points {}
    foreach {x y} $positive {u w} $negative {
        if {abs($x + $u) > $slack} {
            Fail INPUT "odd_fit: $x has no mirror in the sweep (nearest $u)"
        }
        lappend points $x [expr {0.5 * ($y - $w)}]
    }
    set inside [llength [lmap {x y} $points {if {$x <= $inner + $slack} {set x} continue}]]
    if {$inside < 6 || [llength $points] / 2 < 8} {
        Fail INPUT "odd_fit: [expr {[llength $points] / 2}] points above zero and $inside\
            up to $inner, where the fit needs 8 and 6"
    }

    # gm and g3 from the inner points, the scale keeping the normal equations well conditioned
    set rows {}
    foreach {x y} $points {
        if {$x <= $inner + $slack} {
            set u [expr {$x / $inner}]
            lappend rows [list $u [expr {$u ** 3}] [expr {$u ** 5}] [expr {$u ** 7}] $y]
        }
    }
    lassign [Squares $rows] b1 b3
    set c1 [expr {$b1 / $inner}]
    set c3 [expr {$b3 / $inner ** 3}]

    # g5 and g7 over the whole range
    set rows {}
    foreach {x y} $points {
        set u [expr {$x / $range}]
        lappend rows [list [expr {$u ** 5}] [expr {$u ** 7}] [expr {$y - $c1 * $x - $c3 * $x ** 3}]]
    }
    lassign [Squares $rows] b5 b7
    set c5 [expr {$b5 / $range ** 5}]
    set c7 [expr {$b7 / $range ** 7}]

    set error 0.0
    set largest 0.0
    foreach {x y} $points {
        set fitted [expr {$c1 * $x + $c3 * $x ** 3 + $c5 * $x ** 5 + $c7 * $x ** 7}]
        set error [expr {max($error, abs($fitted - $y))}]
        set largest [expr {max($largest, abs($y))}]
    }
    if {$largest == 0.0} {
        Fail NOTFOUND "odd_fit: the odd part is zero at every point"
    }
    return [dict create c1 $c1 c3 $c3 c5 $c5 c7 $c7 residual [expr {$error / $largest}]]
}

# least squares of rows {basis... value} by the normal equations
proc ::model::Squares {rows} {
    set count [expr {[llength [lindex $rows 0]] - 1}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j <= $count} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows {
        for {set i 0} {$i < $count} {incr i} {
            for {set j 0} {$j <= $count} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }

    # elimination with partial pivoting
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {$a($pivot,$k) == 0.0} {
            Fail NOTFOUND "odd_fit: the points do not determine the terms"
        }
        for {set j 0} {$j <= $count} {incr j} {
            set swap $a($k,$j)
            set a($k,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $count} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
        }
    }
    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$count)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - $a($i,$j) * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / $a($i,$i)}]
    }
    return $solution
}

# block whose largest input swing comes nearest its fitted range, and that ratio
# swings and ranges are dicts block -> peak differential volts
proc ::model::reach {swings ranges} {
    if {[catch {dict size $swings} size] || $size == 0} {
        Fail INPUT "reach: no swings in \"$swings\""
    }
    set ratios {}
    dict for {block swing} $swings {
        if {[catch {dict get $ranges $block} range]} {
            Fail INPUT "reach: no fitted range for $block"
        }
        set range [meas::Num $range "reach: range of $block"]
        if {$range <= 0.0} {
            Fail INPUT "reach: range of $block is $range, must be positive"
        }
        dict set ratios $block [expr {[meas::Num $swing "reach: swing of $block"] / $range}]
    }
    return [meas::largest $ratios]
}

# points of a sweep inside a band
proc ::model::Band {freqs values f1 f2 what min} {
    set fs [meas::Axis $freqs "$what: freqs" 2 0]
    set vs [meas::Nums $values "$what: values" 2]
    meas::SameLength $fs freqs $vs values
    set f1 [meas::Num $f1 "$what: f1"]
    set f2 [meas::Num $f2 "$what: f2"]
    if {!($f1 < $f2)} {
        Fail INPUT "$what: band from $f1 to $f2 Hz is empty"
    }
    set inside {}
    foreach f $fs v $vs {
        if {$f >= $f1 && $f <= $f2} {
            lappend inside $f $v
        }
    }
    if {[llength $inside] < 2 * $min} {
        Fail NOTFOUND "$what: fewer than $min points between $f1 and $f2 Hz"
    }
    return $inside
}

# capacitance of an imaginary part that rises as w c, least squares through the origin
proc ::model::capacitance {freqs imag f1 f2} {
    variable pi
    set num 0.0
    set den 0.0
    foreach {f im} [Band $freqs $imag $f1 $f2 capacitance 2] {
        set w [expr {2.0 * $pi * $f}]
        set num [expr {$num + $im * $w}]
        set den [expr {$den + $w * $w}]
    }
    return [expr {$num / $den}]
}

# mean of a real part over a band
proc ::model::conductance {freqs real f1 f2} {
    set sum 0.0
    set count 0
    foreach {f re} [Band $freqs $real $f1 $f2 conductance 1] {
        set sum [expr {$sum + $re}]
        incr count
    }
    return [expr {$sum / $count}]
}

# gamma and flicker corner of a current density 4kT gamma gm (1 + fcorner/f)
# density in A/sqrt(Hz) at a low and a high frequency, temperature in kelvin
proc ::model::noise_terms {freqs density gm temperature flow fhigh} {
    variable boltzmann
    set gm [meas::Num $gm "noise_terms: gm"]
    set temperature [meas::Num $temperature "noise_terms: temperature"]
    if {$gm <= 0.0 || $temperature <= 0.0} {
        Fail INPUT "noise_terms: gm ($gm) and temperature ($temperature) must be positive"
    }
    if {!($flow < $fhigh)} {
        Fail INPUT "noise_terms: flow ($flow) must lie below fhigh ($fhigh)"
    }
    set low [expr {[meas::at $freqs $density $flow] ** 2}]
    set high [expr {[meas::at $freqs $density $fhigh] ** 2}]
    set white [expr {($low * $flow - $high * $fhigh) / ($flow - $fhigh)}]
    if {$white <= 0.0} {
        Fail NOTFOUND "noise_terms: densities $low at $flow Hz and $high at $fhigh Hz\
            give no positive white floor"
    }
    if {$low < $high * (1.0 - 1e-6)} {
        Fail NOTFOUND "noise_terms: density rises with frequency ($low at $flow Hz,\
            $high at $fhigh Hz), which a flicker corner cannot describe"
    }
    set corner [expr {max(0.0, $flow * ($low / $white - 1.0))}]
    return [list [expr {$white / (4.0 * $boltzmann * $temperature * $gm)}] $corner]
}

# model card of an osdi module
proc ::model::card {name module parameters} {
    set words [list .model $name $module]
    dict for {key value} $parameters {
        lappend words [format %s=%.8g $key [meas::Num $value "card: $key"]]
    }
    return [join $words " "]
}

# lowest level at which a figure that grows with the level reaches a target
# measure is called with a level and returns {figure reach ...}, where reach is the
# share of the fitted range that the run used. A level with a reach above 1 is never
# accepted, and no level is proposed past the edge where the reach comes to 1, taken
# as growing with the level from the highest level inside the range and from every
# level beyond it. slope is the figure's expected rise per decade of level for the
# first step. Later steps use the last two points, and regula falsi with the Illinois
# halving once the target is bracketed, all in log10 of the level.
# returns the level and the measure's result there
proc ::model::level_search {measure target start slope tolerance {steps 12}} {
    set target [meas::Num $target "level_search: target"]
    set start [meas::Num $start "level_search: start"]
    set slope [meas::Num $slope "level_search: slope"]
    set tolerance [meas::Num $tolerance "level_search: tolerance"]
    if {$start <= 0.0 || $slope <= 0.0 || $tolerance <= 0.0} {
        Fail INPUT "level_search: start ($start), slope ($slope) and tolerance ($tolerance)\
            must be positive"
    }

    set below {}
    set above {}
    set previous {}
    set kept {}
    set highest -inf
    set inner inf
    set outer inf
    set growth [expr {log10(4.0)}]
    set x [expr {log10($start)}]
    for {set step 0} {$step < $steps} {incr step} {
        set level [expr {10.0 ** $x}]
        set result [{*}$measure $level]
        if {[catch {llength $result} count] || $count < 2} {
            Fail INPUT "level_search: the measure returned \"$result\", not {figure reach ...}"
        }
        set figure [meas::Num [lindex $result 0] "level_search: figure at $level"]
        set reach [meas::Num [lindex $result 1] "level_search: reach at $level"]
        if {$reach <= 0.0} {
            Fail INPUT "level_search: reach at $level is $reach, must be positive"
        }
        set projected [expr {$x - log10($reach) - 1e-4}]
        if {$reach > 1.0} {
            set outer [expr {min($outer, $projected)}]
        } elseif {$x > $highest} {
            set highest $x
            set inner $projected
        }
        set edge [expr {min($inner, $outer)}]

        # outside the fitted range
        if {$reach > 1.0} {
            if {$figure < $target} {
                Fail NOTFOUND "level_search: the figure is [format %.4g $figure] at\
                    [format %.4g $level], still below $target where the model has left\
                    its fitted range"
            }
            set x [expr {[llength $below] ? 0.5 * ([lindex $below 0] + $edge) : $edge}]
            continue
        }

        if {abs($figure - $target) <= $tolerance} {
            return [list $level $result]
        }
        if {$figure < $target} {
            if {$kept eq "above"} {
                lset above 1 [expr {$target + 0.5 * ([lindex $above 1] - $target)}]
            }
            set previous $below
            set below [list $x $figure]
            set kept [expr {[llength $above] ? "above" : ""}]
        } else {
            if {$kept eq "below"} {
                lset below 1 [expr {$target + 0.5 * ([lindex $below 1] - $target)}]
            }
            set previous $above
            set above [list $x $figure]
            set kept [expr {[llength $below] ? "below" : ""}]
        }
        if {[llength $below] && ![llength $above] && [lindex $below 0] >= $edge - 0.001} {
            Fail NOTFOUND "level_search: the figure is [format %.4g [lindex $below 1]] at\
                [format %.4g [expr {10.0 ** [lindex $below 0]}]], still below $target at the\
                edge of the fitted range"
        }

        # next level
        if {[llength $below] && [llength $above]} {
            lassign $below x0 y0
            lassign $above x1 y1
            set x [expr {$x0 + ($target - $y0) * ($x1 - $x0) / ($y1 - $y0)}]

            # keep clear of the ends, so that a steep figure still shrinks its bracket
            set margin [expr {0.1 * abs($x1 - $x0)}]
            set x [expr {max(min($x0, $x1) + $margin, min(max($x0, $x1) - $margin, $x))}]
        } else {
            set rise $slope
            if {[llength $previous] && [lindex $previous 0] != $x} {
                set secant [expr {($figure - [lindex $previous 1]) / ($x - [lindex $previous 0])}]
                if {$secant > 0.0} {
                    set rise $secant
                }
            }
            set move [expr {($target - $figure) / $rise}]
            set x [expr {$x + max(-$growth, min($growth, $move))}]
        }
        set x [expr {min($x, $edge)}]
    }
    Fail NOTFOUND "level_search: the figure did not come within $tolerance of $target\
        after $steps levels"
}
