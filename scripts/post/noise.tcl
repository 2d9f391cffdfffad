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
        if {[string match "*.xopen.$tag.*" $device]} {
            set owner $block
        }
    }
    dict set sums $owner [expr {[dict get $sums $owner] + $rms * $rms}]
}
dict for {block sum} $sums {
    figure noise_${block}_uvrms [expr {1e6 * sqrt($sum)}]
}
foreach device {xmn1 xmn2 xmp1 xmp2} {
    set model [expr {[string match xmn* $device] ? "nfet" : "pfet"}]
    set base "onoise.m.xdut.xopen.xcore.$device.msky130_fd_pr__${model}_01v8"
    figure core_${device}_flicker_uvrms [expr {1e6 * [meas::noise_rms $frequencies [raw::vector $vca $base.1overf] $low $high]}]
    figure core_${device}_channel_uvrms [expr {1e6 * [meas::noise_rms $frequencies [raw::vector $vca $base.id] $low $high]}]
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
foreach {file model base current} [list \
        noise_nfet.raw nfet onoise.m.xn_device.xmn1.msky130_fd_pr__nfet_01v8 [logged device_mn_a] \
        noise_pfet.raw pfet onoise.m.xp_device.xmp1.msky130_fd_pr__pfet_01v8 [logged device_mp_a]] {
    set plot [lindex [plots $file] 0]
    set device_frequencies [raw::vector $plot frequency]
    set rms [meas::noise_rms $device_frequencies [raw::vector $plot $base.1overf] $low $high]
    set flicker [expr {$flicker + 2.0 * $rms * $rms}]
    set white [meas::at $device_frequencies [raw::vector $plot $base.id] 10e3]
    figure ${model}_channel_over_2qi [expr {$white * $white / (2.0 * $charge * $current)}]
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
