source [file join [file dirname [info script]] common.tcl]

proc real_value {plot name} {
    return [lindex [lindex [raw::vector $plot $name] 0] 0]
}

# gain and control of each point of a sweep
proc sweep {file} {
    set controls {}
    set gains {}
    foreach plot [plots $file] {
        lassign [lindex [raw::vector $plot v(vout)] 0] out_re out_im
        lassign [lindex [raw::vector $plot v(vin)] 0] in_re in_im
        lappend gains [db [expr {hypot($out_re, $out_im) / hypot($in_re, $in_im)}]]
        lappend controls [real_value $plot control_value]
    }
    return [list $controls $gains]
}

lassign [sweep gainlaw_ac.raw] controls gains
lassign [meas::worst min $gains] gain_lo
lassign [meas::worst max $gains] gain_hi
lassign [meas::gainlaw $controls $gains -20 20] slope intercept departure used
figure gain_lo_db $gain_lo
figure gain_hi_db $gain_hi
figure law_error_db $departure
figure slope_db_per_v $slope
figure law_points $used

# half-gains from the core currents at idle, G_N = I(MN2)/I(MN1) and G_P = I(MP2)/I(MP1),
# at the control points where the line gives -20 and +20 dB
set splits {}
foreach plot [plots gainlaw_ac.raw] {
    set gain_n [expr {[real_value $plot mn2] / [real_value $plot mn1]}]
    set gain_p [expr {[real_value $plot mp2] / [real_value $plot mp1]}]
    lappend splits [meas::split_db $gain_n $gain_p]
}
set worst_split 0.0
foreach target {-20 20} name {minus20 plus20} {
    set split [meas::at $controls $splits [meas::control_for $slope $intercept $target]]
    figure split_${name}_db $split
    if {abs($split) > $worst_split} {
        set worst_split [expr {abs($split)}]
    }
}
figure halves_db $worst_split

# large-signal half-gains from the dc transfer, printed
set operating [plots gainlaw_dc.raw]
if {[llength $operating] != 8} {
    error "expected 8 operating points, found [llength $operating]"
}
foreach {plus_one plus_two minus_one minus_two} $operating name {minus0p5 plus0p5} {
    set point {}
    foreach plot [list $plus_one $plus_two $minus_one $minus_two] {
        lappend point [raw::vector $plot v(vin)] [raw::vector $plot v(vout)]
    }
    set gain_n [meas::halfgain {*}[lrange $point 0 3]]
    set gain_p [meas::halfgain {*}[lrange $point 4 7]]
    figure large_signal_split_${name}_db [meas::split_db $gain_n $gain_p]
}

# slope 5 K either side
lassign [sweep gainlaw_tc.raw] tc_controls tc_gains
set count [expr {[llength $tc_gains] / 2}]
if {$count < 3 || 2 * $count != [llength $tc_gains]} {
    error "the temperature sweeps hold [llength $tc_gains] points"
}
lassign [meas::gainlaw [lrange $tc_controls 0 [expr {$count - 1}]] [lrange $tc_gains 0 [expr {$count - 1}]] -20 20] slope_cold
lassign [meas::gainlaw [lrange $tc_controls $count end] [lrange $tc_gains $count end] -20 20] slope_hot
figure slope_tc_ppm_per_k [expr {1e6 * ($slope_hot - $slope_cold) / (10.0 * $slope)}]
