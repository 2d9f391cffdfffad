source [file join [file dirname [info script]] common.tcl]

# the step ends at the control that gives +20 dB at this corner
set gain [logged gain_plus20_db]
if {abs($gain - 20.0) > 0.3} {
    error "the control found for +20 dB gives $gain dB"
}

set step_time 1e-3
set reference_time [expr {$step_time - 10e-6}]

# the first point is left out, because the transient operating point carries
# branch currents of its own there
proc waveform {name} {
    global plot
    return [lrange [raw::vector $plot $name] 1 end]
}

proc read_raw {file} {
    global plot times
    set plot [lindex [plots $file] 0]
    set times [waveform time]
}

read_raw feedthrough.raw
set output [waveform v(vout)]
set before [meas::at $times $output $reference_time]
set deviations {}
foreach time $times value $output {
    if {$time >= $step_time} {
        lappend deviations [expr {$value - $before}]
    }
}
lassign [meas::worst absmax $deviations] peak
figure step_mv [expr {1e3 * abs($peak)}]
figure settled_shift_mv [expr {1e3 * ([lindex $output end] - $before)}]

# everything below is printed to explain the step and gates nothing
proc after_step {values} {
    global times step_time
    set kept {}
    foreach time $times value $values {
        if {$time >= $step_time} {
            lappend kept $value
        }
    }
    return $kept
}

proc difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

proc change {values} {
    global times reference_time
    set start [meas::at $times $values $reference_time]
    set result {}
    foreach value [after_step $values] {
        lappend result [expr {$value - $start}]
    }
    return $result
}

proc explain {prefix} {
    global times step_time
    set delays {}
    foreach time [after_step $times] {
        lappend delays [expr {1e6 * ($time - $step_time)}]
    }

    # tap moves from their own bias lines
    set fractions {}
    foreach {tap line} {gn2 gnb gp1 gpb} {
        set move [change [difference [waveform v(xdut.$tap)] [waveform v(xdut.$line)]]]
        set total [lindex $move end]
        if {abs($total) < 10e-3} {
            error "$tap moved by [expr {1e3 * $total}] mV only"
        }
        set fraction {}
        foreach value $move {
            lappend fraction [expr {$value / $total}]
        }
        set t50 [meas::crossing $delays $fraction 0.5]
        set t90 [meas::crossing $delays $fraction 0.9]
        lassign [meas::worst max $fraction] highest
        figure ${prefix}${tap}_move_mv [expr {1e3 * $total}]
        figure ${prefix}${tap}_t50_us $t50
        figure ${prefix}${tap}_t90_us $t90
        figure ${prefix}${tap}_tau_us [expr {($t90 - $t50) / log(5.0)}]
        figure ${prefix}${tap}_overshoot_pct [expr {100.0 * ($highest - 1.0)}]
        lappend fractions $fraction
    }
    lassign [meas::worst absmax [difference {*}$fractions]] lead lead_index
    figure ${prefix}tap_lead_pct [expr {100.0 * $lead}]
    figure ${prefix}tap_lead_at_us [lindex $delays $lead_index]

    foreach line {gnb gpb} {
        lassign [meas::worst absmax [change [waveform v(xdut.$line)]]] shift
        figure ${prefix}${line}_shift_mv [expr {1e3 * $shift}]
    }

    # core currents, each positive into its own device
    set currents {}
    foreach {name source sign} {mn1 inn 1 mp1 inp -1 mn2 outn 1 mp2 outp -1} {
        set values {}
        foreach value [waveform i(vsense_$source)] {
            set current [expr {$sign * $value}]
            if {$current <= 0} {
                error "$name current is $current A"
            }
            lappend values $current
        }
        dict set currents $name $values
    }

    # the output pulse is the input-side imbalance times G_N plus the split of the
    # halves times the P input current
    set outputs {}
    set inputs {}
    set splits {}
    set input_shares {}
    set halves_shares {}
    foreach mn1 [dict get $currents mn1] mp1 [dict get $currents mp1] mn2 [dict get $currents mn2] mp2 [dict get $currents mp2] {
        set gain_n [expr {$mn2 / $mn1}]
        set gain_p [expr {$mp2 / $mp1}]
        lappend outputs [expr {$mn2 - $mp2}]
        lappend inputs [expr {$mn1 - $mp1}]
        lappend splits [meas::split_db $gain_n $gain_p]
        lappend input_shares [expr {$gain_n * ($mn1 - $mp1)}]
        lappend halves_shares [expr {($gain_n - $gain_p) * $mp1}]
    }
    lassign [meas::worst absmax [change $outputs]] worst_output worst_index
    figure ${prefix}output_difference_na [expr {1e9 * $worst_output}]
    figure ${prefix}output_difference_at_us [lindex $delays $worst_index]
    figure ${prefix}input_share_na [expr {1e9 * [lindex [after_step $input_shares] $worst_index]}]
    figure ${prefix}halves_share_na [expr {1e9 * [lindex [after_step $halves_shares] $worst_index]}]
    lassign [meas::worst absmax [after_step $inputs]] worst_input
    figure ${prefix}input_difference_na [expr {1e9 * $worst_input}]
    lassign [meas::worst absmax [after_step $splits]] worst_split
    figure ${prefix}split_peak_db $worst_split

    figure ${prefix}settled_output_difference_na [expr {1e9 * [lindex [change $outputs] end]}]
    figure ${prefix}settled_split_db [lindex $splits end]
}

explain ""
read_raw feedthrough_down.raw
lassign [meas::worst absmax [change [waveform v(vout)]]] peak
figure down_step_mv [expr {1e3 * abs($peak)}]
explain down_
