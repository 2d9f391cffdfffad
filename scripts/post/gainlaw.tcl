source [file join [file dirname [info script]] common.tcl]

proc ac_gains {file} {
    set gains {}
    foreach plot [plots $file] {
        lassign [lindex [raw::vector $plot v(vout)] 0] out_re out_im
        lassign [lindex [raw::vector $plot v(vin)] 0] in_re in_im
        lappend gains [db [expr {hypot($out_re, $out_im) / hypot($in_re, $in_im)}]]
    }
    return $gains
}

set gains [ac_gains gainlaw_ac.raw]
set points [llength $gains]
set operating [plots gainlaw_dc.raw]
if {[llength $operating] != 4 * $points} {
    error "expected [expr {4 * $points}] operating points, found [llength $operating]"
}

# control voltage at the pins, and the half-gains from the dc transfer
set controls {}
set splits {}
for {set point 0} {$point < $points} {incr point} {
    set values {}
    foreach plot [lrange $operating [expr {4 * $point}] [expr {4 * $point + 3}]] {
        lappend values [list [raw::vector $plot v(vin)] [raw::vector $plot v(vout)]]
        set control [expr {[raw::vector $plot v(vc)] - [raw::vector $plot v(vcref)]}]
    }
    lappend controls $control
    lassign $values plus_one plus_two minus_one minus_two
    set gain_n [meas::halfgain {*}$plus_one {*}$plus_two]
    set gain_p [meas::halfgain {*}$minus_one {*}$minus_two]
    lappend splits [meas::split_db $gain_n $gain_p]
}

lassign [meas::worst min $gains] gain_lo
lassign [meas::worst max $gains] gain_hi
lassign [meas::gainlaw $controls $gains -20 20] slope intercept departure used
figure gain_lo_db $gain_lo
figure gain_hi_db $gain_hi
figure law_error_db $departure
figure slope_db_per_v $slope
figure law_points $used

# halves at the control points where the line gives -20 and +20 dB
set worst_split 0.0
foreach target {-20 20} {
    set control [meas::control_for $slope $intercept $target]
    set split [meas::at $controls $splits $control]
    figure split_[expr {$target < 0 ? "minus20" : "plus20"}]_db $split
    if {abs($split) > $worst_split} {
        set worst_split [expr {abs($split)}]
    }
}
figure halves_db $worst_split

# slope 5 K either side
set sloped [ac_gains gainlaw_tc.raw]
if {[llength $sloped] != 2 * $points} {
    error "expected [expr {2 * $points}] points around the corner temperature, found [llength $sloped]"
}
lassign [meas::gainlaw $controls [lrange $sloped 0 [expr {$points - 1}]] -20 20] slope_cold
lassign [meas::gainlaw $controls [lrange $sloped $points end] -20 20] slope_hot
figure slope_tc_ppm_per_k [expr {1e6 * ($slope_hot - $slope_cold) / (10.0 * $slope)}]
