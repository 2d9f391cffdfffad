source [file join [file dirname [info script]] common.tcl]

set worst 0.0
foreach {name ramp} {slow 100e-6 fast 10e-6} {
    set plot [lindex [plots startup_$name.raw] 0]
    set times [raw::vector $plot time]
    set current {}
    foreach value [raw::vector $plot i(vsupply)] {
        lappend current [expr {-$value}]
    }
    set final [meas::final $times $current 100e-6]
    set settle [meas::settle $times $current $final 0.05 $ramp]
    figure settle_${name}_us [expr {1e6 * $settle}]
    figure standby_${name}_ua [expr {1e6 * $final}]
    if {$settle > $worst} { set worst $settle }
}
figure settle_us [expr {1e6 * $worst}]
