package require caplog::raw
package require caplog::measure

set tone [lindex [raw::read [file join $cases sine_h2.ascii]] 0]

case thd_known_harmonics {
    set value [meas::thd [raw::vector $tone time] [raw::vector $tone v(out)] 1e3 4 10]
    near $value [expr {100.0 * hypot(0.00075, 0.00025) / 0.25}] 0.002 "thd"
}

case thd_second_harmonic_alone {
    set amplitudes [meas::harmonics [raw::vector $tone time] [raw::vector $tone v(out)] 1e3 4 3]
    near [lindex $amplitudes 0] 0.25 5e-5 "fundamental"
    near [lindex $amplitudes 1] 0.00075 5e-6 "second harmonic"
    near [lindex $amplitudes 2] 0.00025 5e-6 "third harmonic"
}

case thd_window_too_long_fails {
    fails {meas::thd [raw::vector $tone time] [raw::vector $tone v(out)] 1e3 6 10} "meas:*shorter*"
}

case phase_of_fundamental {
    set value [meas::phase [raw::vector $tone time] [raw::vector $tone v(out)] [raw::vector $tone v(in)] 1e3 4]
    near $value [expr {0.5 * 180.0 / acos(-1.0)}] 0.05 "phase"
}

case gainlaw_rising_slope {
    set controls {}
    set gains {}
    foreach x {-0.75 -0.6 -0.45 -0.3 -0.15 0.0 0.15 0.3 0.45 0.6 0.75} {
        lappend controls $x
        lappend gains [expr {40.0 * $x + 2.0 * $x * $x}]
    }
    lassign [meas::gainlaw $controls $gains -20 20] slope intercept departure count
    if {$count != 7} { error "used $count points" }
    set mean_square [expr {(2 * 0.2025 + 2 * 0.09 + 2 * 0.0225) / 7.0}]
    near $slope 40.0 1e-9 "slope"
    near $intercept [expr {2.0 * $mean_square}] 1e-9 "intercept"
    near $departure [expr {2.0 * (0.2025 - $mean_square)}] 1e-9 "departure"
}

case gainlaw_falling_slope {
    set controls {-0.5 -0.25 0.0 0.25 0.5}
    set gains {20.0 10.0 0.3 -10.0 -20.0}
    lassign [meas::gainlaw $controls $gains -20 20] slope intercept departure count
    near $slope -40.0 1e-9 "slope"
    near $intercept 0.06 1e-9 "intercept"
    near $departure 0.24 1e-9 "departure"
}

case gainlaw_too_few_points_fails {
    fails {meas::gainlaw {0 1 2} {0 30 60} -20 20} "meas: fewer than three*"
}

case control_for_gain {
    near [meas::control_for 40.0 0.5 20.0] 0.4875 1e-12 "control"
}

case halfgain_and_split {
    set gn [meas::halfgain 0.02 0.205 0.05 0.505]
    set gp [meas::halfgain -0.02 -0.19 -0.05 -0.46]
    near $gn 10.0 1e-9 "n half"
    near $gp 9.0 1e-9 "p half"
    near [meas::split_db $gn $gp] [expr {20.0 * log10(10.0 / 9.0)}] 1e-9 "split"
    near [meas::split_db $gp $gn] [expr {-20.0 * log10(10.0 / 9.0)}] 1e-9 "split reversed"
}

case worst_both_orders {
    foreach {mode values value} {max {0.2 0.9 0.4} 0.9 min {0.2 0.9 -0.4} -0.4 absmax {0.3 -0.7 0.5} -0.7} {
        lassign [meas::worst $mode $values] forward index
        lassign [meas::worst $mode [lreverse $values]] backward rindex
        near $forward $value 0 "$mode forward"
        near $backward $value 0 "$mode backward"
        if {$index != [lsearch -exact $values $value] || $rindex != [lsearch -exact [lreverse $values] $value]} {
            error "$mode picked the wrong index"
        }
    }
}

case worst_rejects_text {
    fails {meas::worst max {0.1 nan? 0.3}} "meas: not a number*"
}

case phase_margin_two_poles {
    set plot [lindex [raw::read [file join $cases loop.ascii]] 0]
    lassign [meas::phase_margin [raw::real [raw::vector $plot frequency]] [raw::vector $plot loop]] margin crossover
    set low 1e3
    set high 1e6
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {1000.0 / hypot(1.0, $middle / 100.0) / hypot(1.0, $middle / 1e5)}]
        if {$magnitude > 1.0} { set low $middle } else { set high $middle }
    }
    set exact [expr {180.0 - (atan($low / 100.0) + atan($low / 1e5)) * 180.0 / acos(-1.0)}]
    near $margin $exact 0.5 "phase margin"
    near [expr {log10($crossover)}] [expr {log10($low)}] 0.01 "crossover"
}

case phase_margin_no_crossover_fails {
    fails {meas::phase_margin {1 10 100} {{0.5 0} {0.4 -0.1} {0.3 -0.2}}} "meas:*below unity*"
}

case flatness_single_pole {
    set frequencies {}
    set gains {}
    for {set index 0} {$index <= 60} {incr index} {
        set frequency [expr {pow(10.0, $index * 0.1)}]
        lappend frequencies $frequency
        lappend gains [expr {20.0 - 10.0 * log10(1.0 + pow($frequency / 40e3, 2))}]
    }
    set exact [expr {10.0 * log10(1.0 + pow(20e3 / 40e3, 2)) - 10.0 * log10(1.0 + pow(1e3 / 40e3, 2))}]
    near [meas::flatness $frequencies $gains 1e3 20 20e3] $exact 0.02 "flatness"
}

case noise_rms_flat {
    set frequencies {10 100 1000 10000 100000}
    set densities {10e-9 10e-9 10e-9 10e-9 10e-9}
    near [meas::noise_rms $frequencies $densities 20 20e3] [expr {10e-9 * sqrt(19980.0)}] 1e-12 "rms"
}

case noise_rms_short_sweep_fails {
    fails {meas::noise_rms {100 1000} {1e-9 1e-9} 20 20e3} "meas: noise sweep*"
}

case settle_exponential {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 1e-7}]
        lappend times $time
        lappend values [expr {$time < 1e-5 ? 0.0 : 50e-6 * (1.0 - exp(-($time - 1e-5) / 2e-5))}]
    }
    near [meas::settle $times $values 50e-6 0.05 1e-5] [expr {2e-5 * log(20.0)}] 2e-7 "settling time"
}

case final_mean_of_tail {
    near [meas::final {0 1 2 3 4} {9 9 1 2 3} 2.0] 2.0 1e-12 "tail mean"
}

case settle_never_fails {
    fails {meas::settle {0 1 2} {0 0.5 0.7} 1.0 0.05 0} "meas: waveform never settles"
}

# start-up currents: 0.48 uA reached with a 40 us time constant after 100 us,
# a dead start resting at 3 pA, and a start that runs away to 2 uA
proc start_wave {final rest} {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 1e-6}]
        lappend times $time
        lappend values [expr {$time < 1e-4 ? $rest : $final - ($final - $rest) * exp(-($time - 1e-4) / 4e-5)}]
    }
    return [list $times $values]
}

case startup_in_band {
    lassign [start_wave 0.48e-6 3e-12] times values
    lassign [meas::startup $times $values 1e-4 0.05 1e-5 0.16e-6 1.44e-6] final settle reached
    near $final 0.48e-6 1e-12 "final current"
    near $settle [expr {9e-5 + 4e-5 * log((0.48e-6 - 3e-12) / (0.05 * 0.48e-6))}] 1.1e-6 "settling time"
    near $reached 1 0 "band reached"
}

case startup_dead_never_settles {
    lassign [start_wave 3e-12 3e-12] times values
    near [meas::settle $times $values 3e-12 0.05 1e-5] 0.0 0 "settling of the dead start against itself"
    lassign [meas::startup $times $values 1e-4 0.05 1e-5 0.16e-6 1.44e-6] final settle reached
    near $final 3e-12 1e-18 "final current"
    near $settle 990e-6 1e-12 "settling time"
    near $reached 0 0 "band reached"
}

case startup_above_band_never_settles {
    lassign [start_wave 2e-6 3e-12] times values
    lassign [meas::startup $times $values 1e-4 0.05 1e-5 0.16e-6 1.44e-6] final settle reached
    near $final 2e-6 1e-12 "final current"
    near $settle 990e-6 1e-12 "settling time"
    near $reached 0 0 "band reached"
}

case startup_bad_band_fails {
    lassign [start_wave 0.48e-6 3e-12] times values
    fails {meas::startup $times $values 1e-4 0.05 1e-5 1.44e-6 0.16e-6} "meas: bad standby band*"
}

# a loop T broken at a node whose two sides have impedances z1 and z2:
# Tv = T (1 + z1/z2) + z1/z2 and Ti = T (1 + z2/z1) + z2/z1
case middlebrook_recovers_loop {
    foreach loop {{100.0 0.0} {0.8 -1.3} {-0.2 0.05}} ratio {{0.5 0.1} {2.0 -3.0} {0.01 0.0}} {
        set inverse [meas::cdiv {1.0 0.0} $ratio]
        set tv [meas::cadd [meas::cmul $loop [meas::cadd {1.0 0.0} $ratio]] $ratio]
        set ti [meas::cadd [meas::cmul $loop [meas::cadd {1.0 0.0} $inverse]] $inverse]
        lassign [meas::middlebrook $tv $ti] re im
        near $re [lindex $loop 0] 1e-9 "real part"
        near $im [lindex $loop 1] 1e-9 "imaginary part"
    }
}

case middlebrook_voltage_alone_differs {
    set loop {10.0 -10.0}
    set ratio {0.5 0.0}
    set tv [meas::cadd [meas::cmul $loop [meas::cadd {1.0 0.0} $ratio]] $ratio]
    if {abs([lindex $tv 0] - 10.0) < 1.0} { error "the voltage ratio alone should be off by half" }
}

# the search run against a made-up even part of each code
proc trim_run {even} {
    set known [dict create]
    set rounds 0
    while {1} {
        lassign [meas::trim_search $known] state codes
        if {$state eq "done"} {
            return [list $codes [dict size $known] $rounds]
        }
        incr rounds
        if {$rounds > 16} { error "the search does not end" }
        foreach code $codes {
            if {[dict exists $known $code]} { error "code $code asked twice" }
            dict set known $code [apply $even $code]
        }
    }
}

# every code tried, the smallest magnitude with mid-code first on a tie
proc trim_everywhere {even} {
    set best {}
    foreach code {8 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15} {
        set magnitude [expr {abs([apply $even $code])}]
        if {$best eq {} || $magnitude < [lindex $best 1]} {
            set best [list $code $magnitude]
        }
    }
    return [lindex $best 0]
}

# signed trim step of a code: magnitude in TRIM[2:0], TRIM3 set for plus
proc trim_signed {code} {
    expr {($code & 8) ? ($code & 7) : -($code & 7)}
}

case trim_search_rising_crossing {
    set even {{code} {expr {-0.61 + 0.27 * [trim_signed $code]}}}
    lassign [trim_run $even] code tried
    if {$code != 10 || $code != [trim_everywhere $even]} { error "picked $code" }
    if {$tried > 6} { error "$tried codes tried" }
}

case trim_search_falling_crossing {
    set even {{code} {expr {-0.9 - 0.31 * [trim_signed $code]}}}
    lassign [trim_run $even] code tried
    if {$code != 3 || $code != [trim_everywhere $even]} { error "picked $code" }
    if {$tried > 6} { error "$tried codes tried" }
}

case trim_search_beyond_range {
    foreach {even expected} {
        {{code} {expr {2.0 + 0.1 * [trim_signed $code]}}} 7
        {{code} {expr {-2.0 + 0.1 * [trim_signed $code]}}} 15
    } {
        lassign [trim_run $even] code tried
        if {$code != $expected} { error "picked $code, expected $expected" }
        if {$tried != 3} { error "$tried codes tried" }
    }
}

case trim_search_tie_keeps_mid_code {
    set even {{code} {expr {0.25 * [trim_signed $code]}}}
    lassign [trim_run $even] code
    if {$code != 8} { error "picked $code" }
}

case trim_search_uneven_steps {
    # a large step at the carry from 3 to 4, still monotonic
    set even {{code} {
        set step [trim_signed $code]
        expr {-0.95 + 0.2 * $step + (abs($step) >= 4 ? 0.3 * ($step > 0 ? 1 : -1) : 0.0)}
    }}
    lassign [trim_run $even] code
    if {$code != [trim_everywhere $even]} { error "picked $code, not [trim_everywhere $even]" }
}

case trim_search_not_monotonic_tries_all {
    set even {{code} {expr {[dict get {8 0.4 0 0.41 1 0.2 2 -0.05 3 0.3 4 0.6 5 0.8 6 1.0 7 1.2 9 0.5 10 0.02 11 0.7 12 0.9 13 1.1 14 1.3 15 1.5} $code]}}}
    lassign [trim_run $even] code tried
    if {$code != 10} { error "picked $code" }
    if {$tried != 16} { error "$tried codes tried" }
}

case trim_search_bad_value_fails {
    fails {meas::trim_search {8 0.1 7 nan 15 0.3}} "meas: not a number*"
    fails {meas::trim_search {8 0.1 7 0.2x 15 0.3}} "meas: not a number*"
}
