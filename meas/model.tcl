package require Tcl 8.6

namespace eval ::model {
    namespace export third odd_terms capacitance conductance noise_terms card distortion_level compression_level
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979323846
}

proc ::model::Fail {kind msg} {
    return -code error -level 2 -errorcode [list ASHTUNE MODEL $kind] $msg
}

# fundamental and the signed third harmonic of a response to A sin(wt)
# a3 is the sin(3wt) term when the fundamental is taken as a positive sine,
# so a compressive cubic gives a3 > 0
proc ::model::third {samples dt f} {
    lassign [meas::phasor $samples $dt $f] re1 im1
    lassign [meas::phasor $samples $dt [expr {3.0 * $f}]] re3 im3
    set a1 [expr {hypot($re1, $im1)}]
    if {$a1 == 0.0} {
        Fail NOTFOUND "third: no fundamental at $f Hz"
    }

    # harmonic divided by the cube of the fundamental's unit phasor
    set ur [expr {$re1 / $a1}]
    set ui [expr {$im1 / $a1}]
    set cr [expr {$ur * $ur * $ur - 3.0 * $ur * $ui * $ui}]
    set ci [expr {3.0 * $ur * $ur * $ui - $ui * $ui * $ui}]
    set rr [expr {$re3 * $cr + $im3 * $ci}]
    set ri [expr {$im3 * $cr - $re3 * $ci}]
    if {abs($ri) > abs($rr)} {
        Fail NOTFOUND "third: the harmonic at [expr {3.0 * $f}] Hz lies in\
            quadrature with the fundamental ($rr, $ri), so it gives no sign"
    }
    return [list $a1 [expr {-$rr}]]
}

# c3 and c5 of y = c1 v + c3 v^3 + c5 v^5 from the signed third harmonic at two amplitudes
# the sin(3wt) term of y for v = A sin(wt) is -(c3 A^3 / 4 + 5 c5 A^5 / 16)
proc ::model::odd_terms {amplitudes thirds} {
    if {[catch {llength $amplitudes} n] || $n != 2} {
        Fail INPUT "odd_terms: needs two amplitudes, got \"$amplitudes\""
    }
    if {[catch {llength $thirds} n] || $n != 2} {
        Fail INPUT "odd_terms: needs two harmonics, got \"$thirds\""
    }
    lassign [meas::Nums $amplitudes "odd_terms: amplitudes" 2] a b
    lassign [meas::Nums $thirds "odd_terms: harmonics" 2] ha hb
    if {$a <= 0.0 || $b <= 0.0 || $a == $b} {
        Fail INPUT "odd_terms: amplitudes must be positive and unequal, got $a and $b"
    }
    set det [expr {5.0 * pow($a, 3) * pow($b, 3) * ($b * $b - $a * $a) / 64.0}]
    set c3 [expr {(-$ha * 5.0 * pow($b, 5) + $hb * 5.0 * pow($a, 5)) / 16.0 / $det}]
    set c5 [expr {(-$hb * pow($a, 3) + $ha * pow($b, 3)) / 4.0 / $det}]
    return [list $c3 $c5]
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

# rows of a level scan, {level hd3_dbc output}, levels rising
proc ::model::Scan {rows what} {
    if {[catch {llength $rows} n] || $n < 2} {
        Fail INPUT "$what: needs at least two rows of a scan"
    }
    set levels {}
    set hd3s {}
    set outputs {}
    foreach row $rows {
        if {[catch {llength $row} count] || $count != 3} {
            Fail INPUT "$what: row \"$row\" is not {level hd3 output}"
        }
        lassign [meas::Nums $row "$what: row" 3] level hd3 output
        if {$level <= 0.0 || $output <= 0.0} {
            Fail INPUT "$what: level and output must be positive in \"$row\""
        }
        lappend levels $level
        lappend hd3s $hd3
        lappend outputs $output
    }
    meas::Axis $levels "$what: levels"
    return [list $levels $hd3s $outputs]
}

# first level of a scan at which hd3 reaches a target in dBc, log-log between points
proc ::model::distortion_level {rows target} {
    lassign [Scan $rows distortion_level] levels hd3s
    set ratios [lmap hd3 $hd3s {expr {10.0 ** ($hd3 / 20.0)}}]
    return [meas::solve $levels $ratios [expr {10.0 ** ([meas::Num $target "distortion_level: target"] / 20.0)}]]
}

# first level of a scan at which the gain has fallen by drop dB from that of the lowest level
proc ::model::compression_level {rows drop} {
    lassign [Scan $rows compression_level] levels hd3s outputs
    set small [expr {[lindex $outputs 0] / [lindex $levels 0]}]
    set gains [lmap level $levels output $outputs {expr {$output / $level / $small}}]
    return [meas::solve $levels $gains [expr {10.0 ** (-[meas::Num $drop "compression_level: drop"] / 20.0)}]]
}
