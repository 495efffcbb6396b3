package require Tcl 8.6

namespace eval ::meas {
    namespace export read_table at band rejection solve phasor tone transfer describing wrap hd3 im3 noise \
        phase_margin settle least largest db window excursion uniform

    # Accept an abscissa this far (relative) outside the data, because
    # ngspice writes 11 significant digits (numdgt=10) and a sweep end of
    # 9.9999999999e+05 must still match 1e6.
    variable slack 1e-9
    variable pi 3.14159265358979323846
}

# input checks

proc ::meas::Fail {kind msg} {
    return -code error -level 2 -errorcode [list ASHTUNE MEAS $kind] $msg
}

proc ::meas::Num {x what} {
    if {![string is double -strict $x]} {
        Fail INPUT "$what: \"$x\" is not a number"
    }
    # Catch double() as well, because string is double accepts NaN.
    if {[catch {expr {double($x)}} v]} {
        Fail INPUT "$what: \"$x\" is not a finite number (NaN)"
    }
    if {!(abs($v) <= 1.7976931348623157e308)} {
        Fail INPUT "$what: \"$x\" is not a finite number"
    }
    return $v
}

proc ::meas::Nums {xs what {min 1}} {
    if {[catch {llength $xs} n]} {
        Fail INPUT "$what: not a valid Tcl list"
    }
    if {$n < $min} {
        Fail INPUT "$what: needs at least $min points, got $n"
    }
    set out {}
    set i 0
    foreach x $xs {
        lappend out [Num $x "$what, element $i"]
        incr i
    }
    return $out
}

proc ::meas::Axis {xs what {min 2} {positive 1}} {
    set xs [Nums $xs $what $min]
    set i 0
    set prev {}
    foreach x $xs {
        if {$positive && $x <= 0.0} {
            Fail INPUT "$what: element $i is $x, must be positive"
        }
        if {$prev ne {} && !($x > $prev)} {
            Fail INPUT "$what: not strictly increasing at element $i\
                ($prev then $x)"
        }
        set prev $x
        incr i
    }
    return $xs
}

proc ::meas::SameLength {a an b bn} {
    if {[llength $a] != [llength $b]} {
        Fail INPUT "$an and $bn have unequal lengths\
            ([llength $a] and [llength $b])"
    }
}

proc ::meas::Inside {x lo hi what} {
    variable slack
    set tol [expr {$slack * max(abs($lo), abs($hi))}]
    if {$x < $lo - $tol || $x > $hi + $tol} {
        Fail RANGE "$what $x is outside the data \[$lo, $hi\]"
    }
    return [expr {min(max($x, $lo), $hi)}]
}

# interpolation
proc ::meas::Segment {xs x} {
    set lo 0
    set hi [expr {[llength $xs] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $xs $mid] <= $x} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return $lo
}

proc ::meas::LogLerp {x0 y0 x1 y1 x} {
    set t [expr {log($x / $x0) / log($x1 / $x0)}]
    return [expr {$y0 + $t * ($y1 - $y0)}]
}

proc ::meas::LogCross {x0 y0 x1 y1 level} {
    if {$y1 == $y0} {
        return $x0
    }
    set t [expr {($level - $y0) / ($y1 - $y0)}]
    return [expr {exp(log($x0) + $t * log($x1 / $x0))}]
}

proc ::meas::AtRaw {xs ys x} {
    set i [Segment $xs $x]
    set n [llength $xs]
    if {$i >= $n - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $i]
    if {$x == $x0} {
        return [lindex $ys $i]
    }
    return [LogLerp $x0 [lindex $ys $i] [lindex $xs $i+1] [lindex $ys $i+1] $x]
}

# wrdata tables

proc ::meas::read_table {path} {
    if {![file exists $path]} {
        Fail FILE "read_table: no such file \"$path\""
    }
    if {![file isfile $path]} {
        Fail FILE "read_table: \"$path\" is not a regular file"
    }
    if {[catch {
        set f [open $path r]
        try {
            set text [read $f]
        } finally {
            close $f
        }
    } msg]} {
        Fail FILE "read_table: cannot read \"$path\": $msg"
    }
    if {[string trim $text] eq ""} {
        Fail FILE "read_table: \"$path\" is empty"
    }

    # Drop trailing blank lines only, because a blank line inside the table
    # separates the blocks of multi-dimensional data, which is refused below.
    set lines [split $text \n]
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # vector names
    set names {}
    foreach token [regexp -all -inline {\S+} [lindex $lines 0]] {
        lappend names [string tolower $token]
    }
    if {[llength $names] == 0} {
        Fail FILE "read_table: \"$path\" line 1: no vector names (was\
            wr_vecnames set?)"
    }
    set numeric 1
    foreach name $names {
        if {![IsDecimal $name]} {
            set numeric 0
            break
        }
    }
    if {$numeric} {
        Fail FILE "read_table: \"$path\" line 1 holds numbers, not vector\
            names (was wr_vecnames set?)"
    }
    set seen {}
    foreach name $names {
        if {[dict exists $seen $name]} {
            Fail FILE "read_table: \"$path\" line 1: column \"$name\" appears\
                twice (a complex vector, or a file without wr_singlescale;\
                write real vectors such as vdb() vp() or vr() vi())"
        }
        dict set seen $name 1
    }

    # data rows
    set ncol [llength $names]
    for {set j 0} {$j < $ncol} {incr j} {
        set col($j) {}
    }
    set nrow 0
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            Fail FILE "read_table: \"$path\" line $lineno is blank inside\
                the table (several blocks of data?)"
        }
        if {[llength $tokens] != $ncol} {
            Fail FILE "read_table: \"$path\" line $lineno has\
                [llength $tokens] columns, expected $ncol"
        }
        set j 0
        foreach token $tokens {
            if {![IsDecimal $token]} {
                Fail FILE "read_table: \"$path\" line $lineno column\
                    [expr {$j + 1}]: \"$token\" is not a number"
            }
            set v [expr {double($token)}]
            if {!(abs($v) <= 1.7976931348623157e308)} {
                Fail FILE "read_table: \"$path\" line $lineno column\
                    [expr {$j + 1}]: \"$token\" is not a finite number"
            }
            lappend col($j) $v
            incr j
        }
        incr nrow
    }
    if {$nrow == 0} {
        Fail FILE "read_table: \"$path\" has no data rows"
    }
    set result [dict create]
    set j 0
    foreach name $names {
        dict set result $name $col($j)
        incr j
    }
    return $result
}

# Match decimals only, because string is double also accepts hex, NaN and Inf.
proc ::meas::IsDecimal {token} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token
}

# measurements

proc ::meas::at {xs ys x} {
    set xs [Axis $xs "at: xs"]
    set ys [Nums $ys "at: ys" 2]
    SameLength $xs xs $ys ys
    set x [Num $x "at: x"]
    set x [Inside $x [lindex $xs 0] [lindex $xs end] "at: x ="]
    return [AtRaw $xs $ys $x]
}

proc ::meas::band {freqs gains_db} {
    set fs [Axis $freqs "band: freqs" 3]
    set gs [Nums $gains_db "band: gains_db" 3]
    SameLength $fs freqs $gs gains_db

    # maximum
    set n [llength $fs]
    set imax 0
    set gmax [lindex $gs 0]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $gs $i] > $gmax} {
            set gmax [lindex $gs $i]
            set imax $i
        }
    }
    set level [expr {$gmax - 3.0}]

    # Walk outward from the maximum, so that spurs outside the band that
    # rise above the -3 dB level do not move the edges.
    set flo {}
    for {set i [expr {$imax - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $gs $i] <= $level} {
            set flo [LogCross [lindex $fs $i] [lindex $gs $i] \
                [lindex $fs $i+1] [lindex $gs $i+1] $level]
            break
        }
    }
    if {$flo eq {}} {
        Fail NOTFOUND "band: the response does not fall 3 dB below its\
            maximum ($gmax dB at [lindex $fs $imax] Hz) on the low side\
            within the sweep"
    }
    set fhi {}
    for {set i [expr {$imax + 1}]} {$i < $n} {incr i} {
        if {[lindex $gs $i] <= $level} {
            set fhi [LogCross [lindex $fs $i-1] [lindex $gs $i-1] \
                [lindex $fs $i] [lindex $gs $i] $level]
            break
        }
    }
    if {$fhi eq {}} {
        Fail NOTFOUND "band: the response does not fall 3 dB below its\
            maximum ($gmax dB at [lindex $fs $imax] Hz) on the high side\
            within the sweep"
    }

    # geometric centre
    set fc [expr {sqrt($flo * $fhi)}]
    set gain [AtRaw $fs $gs $fc]
    set fbw [expr {100.0 * ($fhi - $flo) / $fc}]
    return [dict create flo $flo fhi $fhi fc $fc gain $gain fbw $fbw]
}

proc ::meas::rejection {freqs gains_db fc factor} {
    set fs [Axis $freqs "rejection: freqs"]
    set gs [Nums $gains_db "rejection: gains_db" 2]
    SameLength $fs freqs $gs gains_db
    set fc [Num $fc "rejection: fc"]
    set factor [Num $factor "rejection: factor"]
    if {$fc <= 0.0} {
        Fail INPUT "rejection: fc must be positive, got $fc"
    }
    if {$factor <= 0.0} {
        Fail INPUT "rejection: factor must be positive, got $factor"
    }
    set lo [lindex $fs 0]
    set hi [lindex $fs end]
    set f0 [Inside $fc $lo $hi "rejection: fc ="]
    set f1 [Inside [expr {$factor * $fc}] $lo $hi "rejection: factor*fc ="]
    return [expr {[AtRaw $fs $gs $f0] - [AtRaw $fs $gs $f1]}]
}

proc ::meas::solve {xs ys target} {
    set xs [Axis $xs "solve: xs"]
    set ys [Nums $ys "solve: ys" 2]
    SameLength $xs xs $ys ys
    set target [Num $target "solve: target"]
    if {$target <= 0.0} {
        Fail INPUT "solve: target must be positive (log interpolation),\
            got $target"
    }
    set i 0
    foreach y $ys {
        if {$y <= 0.0} {
            Fail INPUT "solve: ys element $i is $y, must be positive\
                (log interpolation)"
        }
        incr i
    }

    # first bracketing pair, log-log
    set n [llength $xs]
    for {set i 0} {$i < $n - 1} {incr i} {
        set y0 [lindex $ys $i]
        set y1 [lindex $ys $i+1]
        if {$y0 == $target} {
            return [lindex $xs $i]
        }
        if {($y0 - $target) * ($y1 - $target) <= 0.0} {
            set x0 [lindex $xs $i]
            set x1 [lindex $xs $i+1]
            if {$y1 == $target} {
                return $x1
            }
            set t [expr {log($target / $y0) / log($y1 / $y0)}]
            return [expr {exp(log($x0) + $t * log($x1 / $x0))}]
        }
    }
    Fail NOTFOUND "solve: target $target is not bracketed by ys\
        (from [lindex $ys 0] to [lindex $ys end], range\
        [tcl::mathfunc::min {*}$ys] to [tcl::mathfunc::max {*}$ys])"
}

# complex amplitude of one tone, so that a sine of amplitude a gives {0 -a}
proc ::meas::phasor {samples dt f} {
    set xs [Nums $samples "phasor: samples" 4]
    set dt [Num $dt "phasor: dt"]
    set f [Num $f "phasor: f"]
    if {$dt <= 0.0} {
        Fail INPUT "phasor: dt must be positive, got $dt"
    }
    if {$f <= 0.0} {
        Fail INPUT "phasor: f must be positive, got $f"
    }

    # coherence check
    set n [llength $xs]
    set cycles [expr {$f * $n * $dt}]
    set k [expr {round($cycles)}]
    if {$k < 1 || abs($cycles - $k) >= 1e-6 * $cycles} {
        Fail INPUT "phasor: record of $n samples at dt = $dt holds $cycles\
            cycles of $f Hz, not a whole number (coherent sampling needed)"
    }
    if {2 * $k >= $n} {
        Fail INPUT "phasor: $f Hz is at or above half the sample rate\
            ([expr {0.5 / $dt}] Hz)"
    }

    # single-bin DFT
    variable pi
    set re 0.0
    set im 0.0
    set i 0
    foreach x $xs {
        # Reduce k*i modulo N first, to keep the argument of cos and sin small.
        set ph [expr {2.0 * $pi * (($k * $i) % $n) / $n}]
        set re [expr {$re + $x * cos($ph)}]
        set im [expr {$im - $x * sin($ph)}]
        incr i
    }
    return [list [expr {2.0 * $re / $n}] [expr {2.0 * $im / $n}]]
}

proc ::meas::tone {samples dt f} {
    if {[catch {phasor $samples $dt $f} result opts]} {
        return -code error -errorcode [dict get $opts -errorcode] \
            [string map {phasor: tone:} $result]
    }
    return [expr {hypot([lindex $result 0], [lindex $result 1])}]
}

# angle in degrees folded into (-180, 180]
proc ::meas::wrap {degrees} {
    set degrees [Num $degrees "wrap: degrees"]
    return [expr {$degrees - 360.0 * ceil(($degrees - 180.0) / 360.0)}]
}

# gain (dB) and phase (degrees) of a tone against an input amplitude*sin(2 pi f t),
# the record's first sample taken at time start, so the phase is that of an ac
# analysis driven by the same source
proc ::meas::transfer {samples dt f start amplitude} {
    set start [Num $start "transfer: start"]
    set amplitude [Num $amplitude "transfer: amplitude"]
    if {$amplitude <= 0.0} {
        Fail INPUT "transfer: amplitude must be positive, got $amplitude"
    }
    if {[catch {phasor $samples $dt $f} result opts]} {
        return -code error -errorcode [dict get $opts -errorcode] \
            [string map {phasor: transfer:} $result]
    }
    lassign $result re im
    set size [expr {hypot($re, $im)}]
    if {$size == 0.0} {
        Fail NOTFOUND "transfer: no tone at $f Hz"
    }

    # back to time zero, then against the sine's own phasor at -90 degrees
    variable pi
    set degrees [expr {atan2($im, $re) * 180.0 / $pi - 360.0 * $f * $start + 90.0}]
    return [list [expr {20.0 * log10($size / $amplitude)}] [wrap $degrees]]
}

# fundamental gain of a static transfer curve driven by amplitude*sin(theta),
# the describing function, from a curve sampled on increasing inputs
proc ::meas::describing {inputs outputs amplitude} {
    set inputs [Axis $inputs "describing: inputs" 3 0]
    set outputs [Nums $outputs "describing: outputs" 3]
    SameLength $inputs inputs $outputs outputs
    set amplitude [Num $amplitude "describing: amplitude"]
    if {$amplitude <= 0.0} {
        Fail INPUT "describing: amplitude must be positive, got $amplitude"
    }
    if {-$amplitude < [lindex $inputs 0] || $amplitude > [lindex $inputs end]} {
        Fail RANGE "describing: amplitude $amplitude is outside the inputs\
            \[[lindex $inputs 0], [lindex $inputs end]\]"
    }

    # midpoint rule over one period, the curve linear between its samples
    variable pi
    set count 512
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set theta [expr {2.0 * $pi * ($k + 0.5) / $count}]
        set x [expr {$amplitude * sin($theta)}]
        set i [expr {min([Segment $inputs $x], [llength $inputs] - 2)}]
        set x0 [lindex $inputs $i]
        set x1 [lindex $inputs $i+1]
        set y [expr {[lindex $outputs $i] + ($x - $x0) / ($x1 - $x0) * ([lindex $outputs $i+1] - [lindex $outputs $i])}]
        set sum [expr {$sum + $y * sin($theta)}]
    }
    return [expr {2.0 * $sum / ($count * $amplitude)}]
}

proc ::meas::hd3 {samples dt f0} {
    set f0 [Num $f0 "hd3: f0"]
    set a1 [tone $samples $dt $f0]
    set a3 [tone $samples $dt [expr {3.0 * $f0}]]
    if {$a1 == 0.0} {
        Fail NOTFOUND "hd3: no fundamental at $f0 Hz (amplitude 0)"
    }
    if {$a3 == 0.0} {
        Fail NOTFOUND "hd3: third harmonic at [expr {3.0 * $f0}] Hz is\
            exactly 0, HD3 is not finite"
    }
    return [expr {20.0 * log10($a3 / $a1)}]
}

# worst third-order product of two tones against the weaker tone
proc ::meas::im3 {samples dt f1 f2} {
    set f1 [Num $f1 "im3: f1"]
    set f2 [Num $f2 "im3: f2"]
    if {$f1 == $f2} {
        Fail INPUT "im3: the two tones are both at $f1 Hz"
    }
    set tone [expr {min([tone $samples $dt $f1], [tone $samples $dt $f2])}]
    if {$tone == 0.0} {
        Fail NOTFOUND "im3: no tone at $f1 or $f2 Hz"
    }
    set product [expr {max([tone $samples $dt [expr {abs(2.0 * $f1 - $f2)}]], \
        [tone $samples $dt [expr {abs(2.0 * $f2 - $f1)}]])}]
    if {$product == 0.0} {
        Fail NOTFOUND "im3: both third-order products are exactly 0"
    }
    return [expr {20.0 * log10($product / $tone)}]
}

proc ::meas::noise {freqs density flo fhi} {
    set fs [Axis $freqs "noise: freqs" 2 0]
    set ds [Nums $density "noise: density" 2]
    SameLength $fs freqs $ds density
    set flo [Num $flo "noise: flo"]
    set fhi [Num $fhi "noise: fhi"]
    if {!($flo < $fhi)} {
        Fail INPUT "noise: flo ($flo) must be below fhi ($fhi)"
    }
    set i 0
    foreach d $ds {
        if {$d < 0.0} {
            Fail INPUT "noise: density element $i is negative ($d)"
        }
        incr i
    }
    set lo [lindex $fs 0]
    set hi [lindex $fs end]
    set flo [Inside $flo $lo $hi "noise: flo ="]
    set fhi [Inside $fhi $lo $hi "noise: fhi ="]

    # density squared, linear in f
    set ss {}
    foreach d $ds {
        lappend ss [expr {$d * $d}]
    }

    # trapezoids clipped to the band
    set n [llength $fs]
    set total 0.0
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $fs $i]
        set b [lindex $fs $i+1]
        if {$b <= $flo || $a >= $fhi} {
            continue
        }
        set sa [lindex $ss $i]
        set sb [lindex $ss $i+1]
        set u [expr {max($a, $flo)}]
        set v [expr {min($b, $fhi)}]
        set su [expr {$sa + ($sb - $sa) * ($u - $a) / ($b - $a)}]
        set sv [expr {$sa + ($sb - $sa) * ($v - $a) / ($b - $a)}]
        set total [expr {$total + 0.5 * ($su + $sv) * ($v - $u)}]
    }
    return [expr {sqrt($total)}]
}

proc ::meas::phase_margin {freqs gain_db phase_deg} {
    set fs [Axis $freqs "phase_margin: freqs"]
    set gs [Nums $gain_db "phase_margin: gain_db" 2]
    set ps [Nums $phase_deg "phase_margin: phase_deg" 2]
    SameLength $fs freqs $gs gain_db
    SameLength $fs freqs $ps phase_deg
    if {[lindex $gs 0] <= 0.0} {
        Fail NOTFOUND "phase_margin: the loop gain starts at\
            [lindex $gs 0] dB, not above 0 dB, at [lindex $fs 0] Hz"
    }

    # Map the first phase into (-180, 180], because the loop gain is taken as
    # positive real at low frequency (as Tian's probe gives it).
    set p0 [lindex $ps 0]
    set p0 [expr {$p0 - 360.0 * ceil(($p0 - 180.0) / 360.0)}]

    # unwrap
    set un [list $p0]
    set prev $p0
    set prevraw [lindex $ps 0]
    foreach p [lrange $ps 1 end] {
        set d [expr {$p - $prevraw}]
        set d [expr {$d - 360.0 * ceil(($d - 180.0) / 360.0)}]
        set prev [expr {$prev + $d}]
        set prevraw $p
        lappend un $prev
    }

    # first 0 dB crossing
    set n [llength $fs]
    for {set i 0} {$i < $n - 1} {incr i} {
        set g0 [lindex $gs $i]
        set g1 [lindex $gs $i+1]
        if {$g0 > 0.0 && $g1 <= 0.0} {
            set f0 [lindex $fs $i]
            set f1 [lindex $fs $i+1]
            set fx [LogCross $f0 $g0 $f1 $g1 0.0]
            set px [LogLerp $f0 [lindex $un $i] $f1 [lindex $un $i+1] $fx]
            return [expr {180.0 + $px}]
        }
    }
    Fail NOTFOUND "phase_margin: the loop gain never falls through 0 dB\
        (it stays above, down to [lindex $gs end] dB at [lindex $fs end] Hz)"
}

proc ::meas::settle {times values final tolerance} {
    set ts [Axis $times "settle: times" 2 0]
    set vs [Nums $values "settle: values" 2]
    SameLength $ts times $vs values
    set final [Num $final "settle: final"]
    set tol [Num $tolerance "settle: tolerance"]
    if {$tol <= 0.0} {
        Fail INPUT "settle: tolerance must be positive, got $tol"
    }
    set n [llength $ts]
    if {abs([lindex $vs end] - $final) > $tol} {
        Fail NOTFOUND "settle: the last sample ([lindex $vs end] at\
            [lindex $ts end] s) is still outside $final +/- $tol"
    }

    # last sample outside the band
    set last -1
    for {set i [expr {$n - 2}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $vs $i] - $final) > $tol} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        return 0.0
    }

    # entry into the band
    set t0 [lindex $ts $last]
    set t1 [lindex $ts $last+1]
    set v0 [lindex $vs $last]
    set v1 [lindex $vs $last+1]
    set edge [expr {$v0 > $final ? $final + $tol : $final - $tol}]
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
}

# corner extremes

proc ::meas::Extreme {dict which cmp} {
    if {[catch {dict size $dict} size]} {
        Fail INPUT "$which: not a dict (label value ...): $dict"
    }
    if {$size == 0} {
        Fail INPUT "$which: empty dict"
    }
    set first 1
    dict for {label value} $dict {
        set v [Num $value "$which: value of \"$label\""]
        if {$first || ($cmp eq "<" ? $v < $bestv : $v > $bestv)} {
            set best $label
            set bestv $v
            set first 0
        }
    }
    return [list $best $bestv]
}

proc ::meas::least {dict} {
    return [Extreme $dict least <]
}

proc ::meas::largest {dict} {
    return [Extreme $dict largest >]
}

proc ::meas::db {x} {
    set x [Num $x "db: x"]
    if {$x == 0.0} {
        Fail INPUT "db: x is 0, its level in dB is not finite"
    }
    return [expr {20.0 * log10(abs($x))}]
}

# samples whose time lies in [from, to)
proc ::meas::window {times values from to} {
    set ts [Axis $times "window: times" 2 0]
    set vs [Nums $values "window: values" 2]
    SameLength $ts times $vs values
    set from [Num $from "window: from"]
    set to [Num $to "window: to"]
    if {$to <= $from} {
        Fail INPUT "window: the window \[$from, $to) is empty"
    }

    variable slack
    set margin [expr {$slack * max(abs($from), abs($to))}]
    set kept {}
    foreach t $ts v $vs {
        if {$t >= $from - $margin && $t < $to - $margin} {
            lappend kept $v
        }
    }
    if {[llength $kept] < 2} {
        Fail NOTFOUND "window: fewer than two samples in \[$from, $to)"
    }
    return $kept
}

# largest distance of a sample from the mean of the record
proc ::meas::excursion {values} {
    set vs [Nums $values "excursion: values" 2]
    set mean [expr {[tcl::mathop::+ {*}$vs] / double([llength $vs])}]
    set peak 0.0
    foreach v $vs {
        set peak [expr {max($peak, abs($v - $mean))}]
    }
    return $peak
}

package provide ashtune 1.0

# every column of a table on a uniform time grid from its first time to its last, linear
# between samples, as ngspice's linearize does up to the end of its run
proc ::meas::uniform {table step} {
    if {[catch {dict size $table}] || ![dict exists $table time]} {
        Fail INPUT "uniform: the table has no time column"
    }
    set ts [Axis [dict get $table time] "uniform: time" 2 0]
    set step [Num $step "uniform: step"]
    if {$step <= 0.0} {
        Fail INPUT "uniform: step must be positive, got $step"
    }
    set columns {}
    dict for {name values} $table {
        if {$name ne "time"} {
            set vs [Nums $values "uniform: $name" 2]
            SameLength $ts time $vs $name
            dict set columns $name $vs
        }
    }

    variable slack
    set first [lindex $ts 0]
    set last [lindex $ts end]
    set count [expr {int(floor(($last - $first) / $step * (1.0 + $slack))) + 1}]
    set result [dict create time {}]
    dict for {name vs} $columns {
        dict set result $name {}
    }
    set i 0
    set n [llength $ts]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {min($first + $k * $step, $last)}]
        while {$i < $n - 2 && [lindex $ts $i+1] < $t} {
            incr i
        }
        set t0 [lindex $ts $i]
        set t1 [lindex $ts $i+1]
        set w [expr {$t1 > $t0 ? ($t - $t0) / ($t1 - $t0) : 0.0}]
        dict lappend result time $t
        dict for {name vs} $columns {
            set v0 [lindex $vs $i]
            dict lappend result $name [expr {$v0 + ([lindex $vs $i+1] - $v0) * $w}]
        }
    }
    return $result
}
