# measurements on simulated waveforms and sweeps

namespace eval ::meas {
    variable pi [expr {acos(-1.0)}]
}

proc ::meas::Require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "meas: $message"
    }
}

# harmonic amplitudes of a waveform over the last whole periods
# the waveform is taken as piecewise linear between samples, and each
# segment is integrated exactly, so uneven time steps need no resampling
proc ::meas::harmonics {times values frequency periods count} {
    variable pi
    Require {[llength $times] == [llength $values]} "times and values differ in length"
    Require {[llength $times] >= 3} "too few samples"
    Require {$frequency > 0 && $periods > 0 && $count >= 1} "bad fourier settings"
    set stop [lindex $times end]
    set window [expr {double($periods) / $frequency}]
    set start [expr {$stop - $window}]
    Require {$start >= [lindex $times 0] - 1e-15 * $window} "waveform shorter than $periods periods"

    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set omega [expr {2.0 * $pi * $frequency * $harmonic}]
        set cosine 0.0
        set sine 0.0
        for {set index 1} {$index < [llength $times]} {incr index} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            if {$t1 <= $start || $t1 <= $t0} {
                continue
            }
            set v0 [lindex $values [expr {$index - 1}]]
            set v1 [lindex $values $index]
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            if {$t0 < $start} {
                set v0 [expr {$v0 + $slope * ($start - $t0)}]
                set t0 $start
            }
            set cosine [expr {$cosine + [CosineSegment $omega $t0 $t1 $v0 $v1 $slope]}]
            set sine [expr {$sine + [SineSegment $omega $t0 $t1 $v0 $v1 $slope]}]
        }
        set a [expr {2.0 * $cosine / $window}]
        set b [expr {2.0 * $sine / $window}]
        lappend amplitudes [expr {hypot($a, $b)}]
    }
    return $amplitudes
}

proc ::meas::CosineSegment {omega t0 t1 v0 v1 slope} {
    set upper [expr {$v1 * sin($omega * $t1) / $omega + $slope * cos($omega * $t1) / ($omega * $omega)}]
    set lower [expr {$v0 * sin($omega * $t0) / $omega + $slope * cos($omega * $t0) / ($omega * $omega)}]
    return [expr {$upper - $lower}]
}

proc ::meas::SineSegment {omega t0 t1 v0 v1 slope} {
    set upper [expr {-$v1 * cos($omega * $t1) / $omega + $slope * sin($omega * $t1) / ($omega * $omega)}]
    set lower [expr {-$v0 * cos($omega * $t0) / $omega + $slope * sin($omega * $t0) / ($omega * $omega)}]
    return [expr {$upper - $lower}]
}

# total harmonic distortion in percent, harmonics 2 to count
proc ::meas::thd {times values frequency periods {count 10}} {
    set amplitudes [harmonics $times $values $frequency $periods $count]
    set fundamental [lindex $amplitudes 0]
    Require {$fundamental > 0} "no fundamental"
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

# phase of the fundamental of a waveform against a reference waveform, in degrees
proc ::meas::phase {times values reference frequency periods} {
    variable pi
    set result {}
    foreach wave [list $values $reference] {
        set omega [expr {2.0 * $pi * $frequency}]
        set stop [lindex $times end]
        set start [expr {$stop - double($periods) / $frequency}]
        set cosine 0.0
        set sine 0.0
        for {set index 1} {$index < [llength $times]} {incr index} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            if {$t1 <= $start || $t1 <= $t0} {
                continue
            }
            set v0 [lindex $wave [expr {$index - 1}]]
            set v1 [lindex $wave $index]
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            if {$t0 < $start} {
                set v0 [expr {$v0 + $slope * ($start - $t0)}]
                set t0 $start
            }
            set cosine [expr {$cosine + [CosineSegment $omega $t0 $t1 $v0 $v1 $slope]}]
            set sine [expr {$sine + [SineSegment $omega $t0 $t1 $v0 $v1 $slope]}]
        }
        lappend result [expr {atan2($cosine, $sine)}]
    }
    set difference [expr {([lindex $result 0] - [lindex $result 1]) * 180.0 / $pi}]
    while {$difference > 180.0} { set difference [expr {$difference - 360.0}] }
    while {$difference <= -180.0} { set difference [expr {$difference + 360.0}] }
    return $difference
}

# least-squares line through points, returns slope and intercept
proc ::meas::line {xs ys} {
    Require {[llength $xs] == [llength $ys]} "x and y differ in length"
    set count [llength $xs]
    Require {$count >= 2} "a line needs two points"
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    Require {abs($denominator) > 0} "all x are equal"
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $intercept]
}

# best-fit dB-per-volt line over the points whose gain lies in low..high,
# returns slope, intercept, largest departure and the number of points used
proc ::meas::gainlaw {controls gains low high} {
    Require {[llength $controls] == [llength $gains]} "controls and gains differ in length"
    set xs {}
    set ys {}
    foreach x $controls y $gains {
        if {$y >= $low && $y <= $high} {
            lappend xs $x
            lappend ys $y
        }
    }
    Require {[llength $xs] >= 3} "fewer than three points between $low and $high dB"
    lassign [line $xs $ys] slope intercept
    set departure 0.0
    foreach x $xs y $ys {
        set error [expr {abs($y - ($slope * $x + $intercept))}]
        if {$error > $departure} {
            set departure $error
        }
    }
    return [list $slope $intercept $departure [llength $xs]]
}

# control value where the line reaches a gain
proc ::meas::control_for {slope intercept gain} {
    Require {$slope != 0} "flat gain law"
    return [expr {($gain - $intercept) / $slope}]
}

# incremental gain between two points of a DC transfer
proc ::meas::halfgain {in1 out1 in2 out2} {
    Require {$in1 != $in2} "half-gain needs two different inputs"
    return [expr {double($out2 - $out1) / ($in2 - $in1)}]
}

# split of the two half-gains in dB, positive when the N half is larger
proc ::meas::split_db {gain_n gain_p} {
    Require {$gain_n > 0 && $gain_p > 0} "half-gains must be positive"
    return [expr {20.0 * log10(double($gain_n) / $gain_p)}]
}

# worst of a list: mode max, min or absmax; returns value and index
proc ::meas::worst {mode values} {
    Require {[llength $values] > 0} "nothing to pick from"
    set best_index 0
    set best [lindex $values 0]
    set index 0
    foreach value $values {
        Require {[string is double -strict $value]} "not a number: '$value'"
        switch -- $mode {
            max { set better [expr {$value > $best}] }
            min { set better [expr {$value < $best}] }
            absmax { set better [expr {abs($value) > abs($best)}] }
            default { error "meas: unknown mode '$mode'" }
        }
        if {$better} {
            set best $value
            set best_index $index
        }
        incr index
    }
    return [list $best $best_index]
}

# first x where y crosses level, interpolated linearly
proc ::meas::crossing {xs ys level} {
    Require {[llength $xs] == [llength $ys] && [llength $xs] >= 2} "bad crossing data"
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set y0 [expr {[lindex $ys [expr {$index - 1}]] - $level}]
        set y1 [expr {[lindex $ys $index] - $level}]
        if {$y0 == 0} {
            return [lindex $xs [expr {$index - 1}]]
        }
        if {($y0 < 0) != ($y1 < 0) || $y1 == 0} {
            set x0 [lindex $xs [expr {$index - 1}]]
            set x1 [lindex $xs $index]
            return [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
        }
    }
    error "meas: no crossing of $level"
}

# phase margin of a return ratio given as {re im} pairs against frequency
proc ::meas::phase_margin {frequencies ratios} {
    variable pi
    Require {[llength $frequencies] == [llength $ratios] && [llength $ratios] >= 2} "bad loop data"
    set magnitudes {}
    set phases {}
    set previous 0.0
    set offset 0.0
    foreach ratio $ratios {
        lassign $ratio re im
        lappend magnitudes [expr {20.0 * log10(hypot($re, $im))}]
        set angle [expr {atan2($im, $re) * 180.0 / $pi + $offset}]
        if {[llength $phases] > 0} {
            while {$angle - $previous > 180.0} { set angle [expr {$angle - 360.0}]; set offset [expr {$offset - 360.0}] }
            while {$angle - $previous < -180.0} { set angle [expr {$angle + 360.0}]; set offset [expr {$offset + 360.0}] }
        }
        lappend phases $angle
        set previous $angle
    }
    Require {[lindex $magnitudes 0] > 0} "loop gain below unity at the lowest frequency"
    set logs {}
    foreach frequency $frequencies {
        lappend logs [expr {log10($frequency)}]
    }
    set crossover [crossing $logs $magnitudes 0.0]
    set phase [Interpolate $logs $phases $crossover]
    return [list [expr {180.0 + $phase}] [expr {pow(10.0, $crossover)}]]
}

proc ::meas::Interpolate {xs ys x} {
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x0 [lindex $xs [expr {$index - 1}]]
        set x1 [lindex $xs $index]
        if {($x >= $x0 && $x <= $x1) || ($x <= $x0 && $x >= $x1)} {
            if {$x1 == $x0} {
                return [lindex $ys $index]
            }
            set y0 [lindex $ys [expr {$index - 1}]]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "meas: $x outside the data"
}

# value of y at x, interpolated, x inside the data
proc ::meas::at {xs ys x} {
    return [Interpolate $xs $ys $x]
}

# largest departure in dB from the gain at a reference frequency, over low..high
proc ::meas::flatness {frequencies gains reference low high} {
    set logs {}
    foreach frequency $frequencies {
        lappend logs [expr {log10($frequency)}]
    }
    Require {[lindex $frequencies 0] <= $low && [lindex $frequencies end] >= $high} "sweep does not cover $low to $high Hz"
    set gain_reference [Interpolate $logs $gains [expr {log10($reference)}]]
    set worst [expr {abs([Interpolate $logs $gains [expr {log10($low)}]] - $gain_reference)}]
    set edge [expr {abs([Interpolate $logs $gains [expr {log10($high)}]] - $gain_reference)}]
    if {$edge > $worst} { set worst $edge }
    foreach frequency $frequencies gain $gains {
        if {$frequency >= $low && $frequency <= $high} {
            set departure [expr {abs($gain - $gain_reference)}]
            if {$departure > $worst} { set worst $departure }
        }
    }
    return $worst
}

# rms of a noise density (per root hertz) over low..high, trapezoids in frequency
proc ::meas::noise_rms {frequencies densities low high} {
    Require {[llength $frequencies] == [llength $densities] && [llength $frequencies] >= 2} "bad noise data"
    Require {[lindex $frequencies 0] <= $low && [lindex $frequencies end] >= $high} "noise sweep does not cover $low to $high Hz"
    set points {}
    lappend points [list $low [Interpolate $frequencies $densities $low]]
    foreach frequency $frequencies density $densities {
        if {$frequency > $low && $frequency < $high} {
            lappend points [list $frequency $density]
        }
    }
    lappend points [list $high [Interpolate $frequencies $densities $high]]
    set sum 0.0
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 d0
        lassign [lindex $points $index] f1 d1
        set sum [expr {$sum + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($sum)}]
}

# mean over the last span of a waveform
proc ::meas::final {times values span} {
    Require {[llength $times] == [llength $values] && [llength $times] >= 2} "bad final-value data"
    set from [expr {[lindex $times end] - $span}]
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# time after start from which the waveform stays within tolerance (a fraction) of final
proc ::meas::settle {times values final tolerance start} {
    Require {[llength $times] == [llength $values] && [llength $times] >= 2} "bad settling data"
    set band [expr {abs($final) * $tolerance}]
    Require {$band > 0} "settling band is zero"
    Require {abs([lindex $values end] - $final) <= $band} "waveform never settles"
    set last $start
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {abs($value - $final) > $band} {
            set last $time
        }
    }
    return [expr {$last - $start}]
}

# settling of a start-up against its final value, as settle does, but only
# once that value lies in the standby band low..high. A circuit that never
# starts rests on leakage or a wrong state and would settle against it at
# once, so a final value outside the band counts as never settled, and the
# settling time is the whole waveform after start. Returns the final value,
# the settling time and whether the band was reached.
proc ::meas::startup {times values span tolerance start low high} {
    Require {$low > 0 && $high > $low} "bad standby band $low to $high"
    set final [final $times $values $span]
    if {$final < $low || $final > $high} {
        return [list $final [expr {[lindex $times end] - $start}] 0]
    }
    return [list $final [settle $times $values $final $tolerance $start] 1]
}

# complex numbers as {re im} pairs
proc ::meas::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    Require {$d > 0} "division by zero"
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc ::meas::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc ::meas::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

# loop gain from a voltage-injection ratio and a current-injection ratio,
# by Middlebrook's method: T = (Tv Ti - 1) / (Tv + Ti + 2)
proc ::meas::middlebrook {voltage_ratio current_ratio} {
    set numerator [cadd [cmul $voltage_ratio $current_ratio] {-1.0 0.0}]
    set denominator [cadd [cadd $voltage_ratio $current_ratio] {2.0 0.0}]
    return [cdiv $numerator $denominator]
}

# symmetry-trim search over the 4-bit sign-magnitude code, TRIM3 the sign.
# Along the line -7 .. -1, -0, +0, +1 .. +7 (codes 7 .. 0, 8 .. 15) the even
# part of the transfer is taken as monotonic, so the search brackets its
# zero crossing from mid-code and both ends instead of trying every code.
# known is a dict of code -> even part; the answer is {next CODES} or {done CODE}.
# A set of known values that is not monotonic sends the search to every code.
proc ::meas::trim_search {known} {
    set order {8 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15}
    set missing {}
    foreach code {8 7 15} {
        if {![dict exists $known $code]} {
            lappend missing $code
        }
    }
    if {$missing ne {}} {
        return [list next $missing]
    }

    set line {}
    dict for {code value} $known {
        Require {[string is double -strict $value] && ![string match -nocase *nan* $value]} "not a number: '$value'"
        lappend line [list [TrimPlace $code] $code $value]
    }
    set line [lsort -integer -index 0 $line]

    set rising 0
    set falling 0
    for {set index 1} {$index < [llength $line]} {incr index} {
        set step [expr {[lindex $line $index 2] - [lindex $line [expr {$index - 1}] 2]}]
        if {$step > 0} { set rising 1 }
        if {$step < 0} { set falling 1 }
    }
    set unknown {}
    foreach code $order {
        if {![dict exists $known $code]} {
            lappend unknown $code
        }
    }
    if {$rising && $falling && $unknown ne {}} {
        return [list next $unknown]
    }

    # bracket of the zero crossing between neighbours on the line
    set bracket {}
    for {set index 1} {$index < [llength $line]} {incr index} {
        lassign [lindex $line [expr {$index - 1}]] low_place low_code low_value
        lassign [lindex $line $index] high_place high_code high_value
        if {$low_value * $high_value <= 0} {
            set bracket [list $low_place $low_value $high_place $high_value]
            break
        }
    }
    if {$bracket ne {} && !($rising && $falling)} {
        lassign $bracket low_place low_value high_place high_value
        if {$high_place - $low_place > 1} {
            set place [expr {$low_place + ($high_place - $low_place) * $low_value / ($low_value - $high_value)}]
            set below [expr {max($low_place + 1, min($high_place - 1, int(floor($place))))}]
            set above [expr {max($low_place + 1, min($high_place - 1, int(ceil($place))))}]
            set next {}
            foreach candidate [lsort -unique -integer [list $below $above]] {
                set code [TrimCode $candidate]
                if {![dict exists $known $code]} {
                    lappend next $code
                }
            }
            if {$next ne {}} {
                return [list next $next]
            }
        }
    }

    # smallest magnitude of those known, mid-code first on a tie
    set best {}
    foreach code $order {
        if {[dict exists $known $code]} {
            set magnitude [expr {abs([dict get $known $code])}]
            if {$best eq {} || $magnitude < [lindex $best 1]} {
                set best [list $code $magnitude]
            }
        }
    }
    return [list done [lindex $best 0]]
}

proc ::meas::TrimPlace {code} {
    Require {[string is integer -strict $code] && $code >= 0 && $code <= 15} "bad trim code '$code'"
    if {$code & 8} {
        return [expr {8 + ($code & 7)}]
    }
    return [expr {7 - $code}]
}

proc ::meas::TrimCode {place} {
    if {$place >= 8} {
        return $place
    }
    return [expr {7 - $place}]
}

package provide caplog::measure 1.0
