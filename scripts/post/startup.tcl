source [file join [file dirname [info script]] common.tcl]

# Standby bands of the whole VCA (uA), for every corner within the ranges
# below. The power bench gives a supply current of 65 to 105 uA over the
# locked corners, and every crossing of the ranges lies inside that; the
# supply band runs from two thirds of the lowest to four thirds of the
# highest. A VCA whose bias generator never
# starts does not rest at leakage, though: its unbiased amplifiers draw 82 uA
# at the cold crossings, inside the band. What tells a started VCA is its core,
# so each core drain current must also lie between a third and three times
# the 0.48 uA that the bias generator sets at tt, which covers its spread of
# 0.44 to 0.54 uA over the locked corners. A final value outside either band
# means the VCA has not started within the run, and its settling time is then
# the whole run after the ramp. A corner outside the ranges has no band and
# fails.
set supply {low 43 high 140}
set core {low 0.16 high 1.44}
set ranges {process {tt ss ff} vdd {1.62 1.98} temp {-40 85}}

foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "startup: $name is not set"
        exit 1
    }
}
set corner $env(SIGNOFF_CORNER)
lassign [dict get $ranges vdd] vdd_low vdd_high
lassign [dict get $ranges temp] temp_low temp_high
if {$env(SIGNOFF_PROCESS) ni [dict get $ranges process]
    || $env(SIGNOFF_VDD) < $vdd_low - 1e-6 || $env(SIGNOFF_VDD) > $vdd_high + 1e-6
    || $env(SIGNOFF_TEMP) < $temp_low - 1e-6 || $env(SIGNOFF_TEMP) > $temp_high + 1e-6} {
    puts stderr "startup: corner $corner ($env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C) lies outside the ranges that the standby bands cover"
    exit 1
}

set worst 0.0
foreach {name ramp} {slow 100e-6 fast 10e-6} {
    set plot [lindex [plots startup_$name.raw] 0]
    set times [raw::vector $plot time]
    set current {}
    foreach value [raw::vector $plot i(vsupply)] {
        lappend current [expr {-$value}]
    }
    lassign [meas::startup $times $current 100e-6 0.05 $ramp \
        [expr {1e-6 * [dict get $supply low]}] [expr {1e-6 * [dict get $supply high]}]] final settle reached
    if {!$reached} {
        puts stderr [format "startup: supply current after the %s ramp at %s ends at %.4g uA, outside its standby band" $name $corner [expr {1e6 * $final}]]
    }

    foreach device {mn1 mp1 mn2 mp2} sense {inn inp outn outp} {
        # the sensed drain currents ripple through zero from step to step, so
        # the mean is taken before the sign is dropped
        set standby [expr {1e6 * abs([meas::final $times [raw::vector $plot i(vsense_$sense)] 100e-6])}]
        figure ${device}_${name}_ua $standby
        if {$standby < [dict get $core low] || $standby > [dict get $core high]} {
            puts stderr [format "startup: %s after the %s ramp at %s ends at %.4g uA, outside its standby band" $device $name $corner $standby]
            set reached 0
        }
    }

    if {!$reached} {
        puts stderr "startup: the VCA has not started after the $name ramp at $corner, so its settling time is the whole run"
        set settle [expr {[lindex $times end] - $ramp}]
    }
    figure settle_${name}_us [expr {1e6 * $settle}]
    figure standby_${name}_ua [expr {1e6 * $final}]
    if {$settle > $worst} { set worst $settle }
}
figure settle_us [expr {1e6 * $worst}]
