source [file join [file dirname [info script]] common.tcl]

set swings {}
set distortion {}
set margins {}
foreach plot [plots headroom.raw] {
    set times [raw::vector $plot time]
    set output [raw::vector $plot v(vout)]
    set amplitudes [meas::harmonics $times $output 1e3 3 10]
    lappend swings [expr {2.0 * [lindex $amplitudes 0]}]
    lappend distortion [meas::thd $times $output 1e3 3 10]
    set supply [lindex [raw::vector $plot v(vdd)] end]
    lassign [meas::worst max [raw::vector $plot v(xdut.xopen.ep)]] highest
    lappend margins [expr {$supply - $highest}]
}
foreach swing $swings thd $distortion margin $margins {
    puts [format "swing %.3f Vpp: thd %.4f %%, I_CELL source V_SD at least %.3f V" $swing $thd $margin]
}
if {[lindex $distortion 0] >= 1.0} {
    error "THD is already [lindex $distortion 0] % at the smallest level"
}
if {[lindex $distortion end] < 1.0} {
    puts "THD stays under 1 % up to the largest level tested, so swing_vpp is a lower bound"
    figure swing_vpp [lindex $swings end]
} else {
    figure swing_vpp [meas::crossing $swings $distortion 1.0]
}
figure icell_vsd_at_1p2_v [meas::at $swings $margins 1.2]
