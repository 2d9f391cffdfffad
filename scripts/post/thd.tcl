source [file join [file dirname [info script]] common.tcl]

proc distortion {file suffix} {
    set plot [lindex [plots $file] 0]
    set times [raw::vector $plot time]
    set input [raw::vector $plot v(vin)]
    set output [raw::vector $plot v(vout)]
    set amplitudes [meas::harmonics $times $output 1e3 4 10]
    set thd [meas::thd $times $output 1e3 4 10]
    figure thd${suffix}_pct $thd
    figure in${suffix}_vpp [expr {2.0 * [lindex [meas::harmonics $times $input 1e3 4 1] 0]}]
    figure out${suffix}_vpp [expr {2.0 * [lindex $amplitudes 0]}]
    figure h2${suffix}_pct [expr {100.0 * [lindex $amplitudes 1] / [lindex $amplitudes 0]}]
    figure h3${suffix}_pct [expr {100.0 * [lindex $amplitudes 2] / [lindex $amplitudes 0]}]
    return $thd
}

distortion thd.raw ""

# both gain ends, each at the control that gives exactly -20 or +20 dB at this corner
foreach name {minus20 plus20} {
    set gain [logged gain_${name}_db]
    if {abs(abs($gain) - 20.0) > 0.3} {
        error "the control found for the $name end gives $gain dB"
    }
}
set ends {}
lappend ends [distortion thd_plus20.raw _plus20]
lappend ends [distortion thd_minus20.raw _minus20]
figure thd_ends_pct [lindex [meas::worst max $ends] 0]
