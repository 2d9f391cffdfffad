source [file join [file dirname [info script]] common.tcl]

set low 20.0
set high 20e3
set boltzmann 1.380649e-23
set charge 1.602176634e-19

set vca [lindex [plots noise_vca.raw] 0]
set frequencies [raw::vector $vca frequency]
set total [meas::noise_rms $frequencies [raw::vector $vca onoise_spectrum] $low $high]
figure out_uvrms [expr {1e6 * $total}]

# .noise by block and by core device
set blocks {vtoi xvtoi core xcore tia xtia bias xbias ctrl xctrl trim xtrim}
set sums [dict create bench 0.0]
foreach {block tag} $blocks { dict set sums $block 0.0 }
foreach device [noise_devices $vca] {
    set rms [meas::noise_rms $frequencies [raw::vector $vca $device] $low $high]
    set owner bench
    foreach {block tag} $blocks {
        if {[string match "*.xdut.$tag.*" $device]} {
            set owner $block
        }
    }
    dict set sums $owner [expr {[dict get $sums $owner] + $rms * $rms}]
}
dict for {block sum} $sums {
    figure noise_${block}_uvrms [expr {1e6 * sqrt($sum)}]
}

# flicker and channel noise of each half of the core, every generator of its type summed
proc generators {plot block model kind} {
    set found {}
    foreach name [raw::names $plot] {
        if {[string match "onoise*.$block.*${model}*.$kind" $name]} {
            lappend found $name
        }
    }
    if {$found eq {}} {
        error "no $kind noise of a $model under $block"
    }
    return $found
}

proc group_rms {plot frequencies names} {
    global low high
    set sum 0.0
    foreach name $names {
        set rms [meas::noise_rms $frequencies [raw::vector $plot $name] $low $high]
        set sum [expr {$sum + $rms * $rms}]
    }
    return [expr {sqrt($sum)}]
}

foreach model {nfet pfet} {
    foreach kind {1overf id} label {flicker channel} {
        set names [generators $vca xcore $model $kind]
        figure core_${model}_${label}_uvrms [expr {1e6 * [group_rms $vca $frequencies $names]}]
    }
}

# budget: resistors, amplifiers, core shot and core flicker
set kelvin [expr {[logged temperature_c] + 273.15}]
set resistor [logged rin_ohm]
set gain [logged gain_1k]
set standby [expr {[logged core_mn1_a] + [logged core_mp1_a]}]
set bandwidth [expr {$high - $low}]

set resistor_term [expr {sqrt(4.0 * $boltzmann * $kelvin * $resistor * $bandwidth)}]
set shot_term [expr {$resistor * sqrt(2.0 * $charge * $standby * (sqrt($gain) + pow($gain, 1.5)) * $bandwidth)}]

set amplifier [lindex [plots noise_amplifier.raw] 0]
set amplifier_frequencies [raw::vector $amplifier frequency]
set amplifier_total [meas::noise_rms $amplifier_frequencies [raw::vector $amplifier onoise_spectrum] $low $high]
set amplifier_resistor 0.0
foreach device [noise_devices $amplifier] {
    if {[string match -nocase "onoise_r.xamp.xrout.*" $device]} {
        set rms [meas::noise_rms $amplifier_frequencies [raw::vector $amplifier $device] $low $high]
        set amplifier_resistor [expr {$amplifier_resistor + $rms * $rms}]
    }
}
set amplifier_term [expr {sqrt($amplifier_total * $amplifier_total - $amplifier_resistor)}]

set flicker 0.0
set channel 0.0
foreach {file model block current} [list \
        noise_nfet.raw nfet xn_device [logged device_mn_a] \
        noise_pfet.raw pfet xp_device [logged device_mp_a]] {
    set plot [lindex [plots $file] 0]
    set device_frequencies [raw::vector $plot frequency]
    set rms [group_rms $plot $device_frequencies [generators $plot $block $model 1overf]]
    set flicker [expr {$flicker + 2.0 * $rms * $rms}]
    set density 0.0
    foreach name [generators $plot $block $model id] {
        set white [meas::at $device_frequencies [raw::vector $plot $name] 10e3]
        set density [expr {$density + $white * $white}]
    }
    figure ${model}_channel_over_2qi [expr {$density / (2.0 * $charge * $current)}]
}
set flicker_term [expr {$resistor * sqrt($flicker) * sqrt((1.0 + $gain * $gain) / 2.0)}]

set terms [list r_in $resistor_term oa1 [expr {$gain * $amplifier_term}] core_shot $shot_term core_flicker $flicker_term oa2 $amplifier_term r_out $resistor_term]
set budget 0.0
foreach {name term} $terms {
    figure budget_${name}_uvrms [expr {1e6 * $term}]
    set budget [expr {$budget + $term * $term}]
}
set budget [expr {sqrt($budget)}]
figure budget_uvrms [expr {1e6 * $budget}]
figure budget_error_db [db [expr {$total / $budget}]]
