source [file join [file dirname [info script]] common.tcl]

set worst 0.0
foreach {name ramp} {slow 100e-6 fast 10e-6} {
    set plot [lindex [plots core_startup_$name.raw] 0]
    set times [raw::vector $plot time]
    foreach device {mn1 mp1 mn2 mp2} sense {inn inp outn outp} {
        set current {}
        foreach value [raw::vector $plot i(vsense_$sense)] {
            lappend current [expr {abs($value)}]
        }
        set final [meas::final $times $current 100e-6]
        set settle [meas::settle $times $current $final 0.05 $ramp]
        figure ${device}_${name}_ua [expr {1e6 * $final}]
        figure ${device}_settle_${name}_us [expr {1e6 * $settle}]
        if {$settle > $worst} { set worst $settle }
    }
}
figure settle_us [expr {1e6 * $worst}]
