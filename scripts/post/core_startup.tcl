source [file join [file dirname [info script]] common.tcl]

# Standby drain current of each core device at 0 dB (uA), as the bias
# generator sets it at each corner of the drawn core's configuration, from
# the whole VCA's idle operating point. A core whose bias generator never
# starts rests far from it and would settle against that at once, so each
# final current must lie between a third and three times its standby current
# before its settling counts; one that does not has not started within the
# run, and its settling time is the whole run after the ramp. The band is far
# wider than the spread of the standby current over the corners, and a corner
# missing here has no band and fails.
set standby {
    tt      {process tt vdd 1.8  temp 27  ua 0.48}
    ss_cold {process ss vdd 1.62 temp -40 ua 0.44}
    ff_hot  {process ff vdd 1.98 temp 85  ua 0.54}
}

foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "core_startup: $name is not set"
        exit 1
    }
}
set corner $env(SIGNOFF_CORNER)
set known [expr {[dict exists $standby $corner]}]
if {$known} {
    set design [dict get $standby $corner]
    set known [expr {[dict get $design process] eq $env(SIGNOFF_PROCESS)
        && abs([dict get $design vdd] - $env(SIGNOFF_VDD)) < 1e-6
        && abs([dict get $design temp] - $env(SIGNOFF_TEMP)) < 1e-6}]
}
if {!$known} {
    puts stderr "core_startup: no standby current is known for corner $corner ($env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C), so start-up cannot be judged there"
    exit 1
}
set low [expr {1e-6 * [dict get $design ua] / 3.0}]
set high [expr {3e-6 * [dict get $design ua]}]

set worst 0.0
foreach {name ramp} {slow 100e-6 fast 10e-6} {
    set plot [lindex [plots core_startup_$name.raw] 0]
    set times [raw::vector $plot time]
    foreach device {mn1 mp1 mn2 mp2} sense {inn inp outn outp} {
        set current {}
        foreach value [raw::vector $plot i(vsense_$sense)] {
            lappend current [expr {abs($value)}]
        }
        lassign [meas::startup $times $current 100e-6 0.05 $ramp $low $high] final settle reached
        if {!$reached} {
            puts stderr [format "core_startup: %s after the %s ramp at %s ends at %.4g uA, outside its standby band of %.3g to %.3g uA, so it has not started" \
                $device $name $corner [expr {1e6 * $final}] [expr {1e6 * $low}] [expr {1e6 * $high}]]
        }
        figure ${device}_${name}_ua [expr {1e6 * $final}]
        figure ${device}_settle_${name}_us [expr {1e6 * $settle}]
        if {$settle > $worst} { set worst $settle }
    }
}
figure settle_us [expr {1e6 * $worst}]
