source [file join [file dirname [info script]] common.tcl]

# G_N = I(MN2)/I(MN1) and G_P = I(MP2)/I(MP1) at each end
set worst_split 0.0
foreach name {minus20 plus20} target {-20 20} {
    set gain [logged gain_${name}_db]
    if {abs($gain - $target) > 0.3} {
        error "the control found for the $name end gives $gain dB"
    }
    foreach current {inn outn inp outp} {
        set $current [logged current_${current}_${name}_na]
        if {[set $current] <= 0} {
            error "the $current drain carries [set $current] nA the wrong way at the $name end"
        }
    }
    set split [meas::split_db [expr {$outn / $inn}] [expr {$outp / $inp}]]
    figure split_${name}_db $split
    if {abs($split) > $worst_split} {
        set worst_split [expr {abs($split)}]
    }
}
figure halves_db $worst_split
