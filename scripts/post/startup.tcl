source [file join [file dirname [info script]] common.tcl]

# Standby supply current of the whole VCA (uA) at each corner that a
# configuration runs this bench at, from the power bench at the locked
# corners and from this bench's own standby figure at the crossings. A VCA
# whose bias generator never starts does not rest at leakage: its unbiased
# amplifiers draw 82 uA at ss_cold and 360 uA at tt, inside the 65 to 105 uA
# that the power bench gives over the locked corners. The final current must
# therefore lie within 15% of the standby current of its own corner before
# its settling counts; one that does not has not started within the run, and
# its settling time is the whole run after the ramp. A corner missing here has
# no band and fails.
set standby {
    tt                 {process tt vdd 1.8  temp 27  ua 83.2}
    ss_cold            {process ss vdd 1.62 temp -40 ua 64.8}
    ff_hot             {process ff vdd 1.98 temp 85  ua 104.8}
    ss_cold_nominal_rc {process ss vdd 1.62 temp -40 ua 74.0}
    ff_hot_low_vdd     {process ff vdd 1.62 temp 85  ua 98.2}
    ss_cold_low_rc     {process ss vdd 1.62 temp -40 ua 87.2}
    ss_cold_low_rc     {process ss vdd 1.98 temp -40 ua 95.7}
    ff_hot_high_rc     {process ff vdd 1.62 temp 85  ua 73.2}
    ff_hot_high_rc     {process ff vdd 1.98 temp 85  ua 78.3}
}
set tolerance 0.15

foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "startup: $name is not set"
        exit 1
    }
}
set corner $env(SIGNOFF_CORNER)
set expected {}
foreach {name design} $standby {
    if {$name eq $corner && [dict get $design process] eq $env(SIGNOFF_PROCESS)
        && abs([dict get $design vdd] - $env(SIGNOFF_VDD)) < 1e-6
        && abs([dict get $design temp] - $env(SIGNOFF_TEMP)) < 1e-6} {
        set expected [expr {1e-6 * [dict get $design ua]}]
    }
}
if {$expected eq {}} {
    puts stderr "startup: no standby current is known for corner $corner ($env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C), so start-up cannot be judged there"
    exit 1
}
set low [expr {$expected * (1.0 - $tolerance)}]
set high [expr {$expected * (1.0 + $tolerance)}]

set worst 0.0
foreach {name ramp} {slow 100e-6 fast 10e-6} {
    set plot [lindex [plots startup_$name.raw] 0]
    set times [raw::vector $plot time]
    set current {}
    foreach value [raw::vector $plot i(vsupply)] {
        lappend current [expr {-$value}]
    }
    lassign [meas::startup $times $current 100e-6 0.05 $ramp $low $high] final settle reached
    if {!$reached} {
        puts stderr [format "startup: supply current after the %s ramp at %s ends at %.4g uA, outside its standby band of %.4g to %.4g uA, so the VCA has not started" \
            $name $corner [expr {1e6 * $final}] [expr {1e6 * $low}] [expr {1e6 * $high}]]
    }
    figure settle_${name}_us [expr {1e6 * $settle}]
    figure standby_${name}_ua [expr {1e6 * $final}]
    if {$settle > $worst} { set worst $settle }
}
figure settle_us [expr {1e6 * $worst}]
