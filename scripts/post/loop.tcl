source [file join [file dirname [info script]] common.tcl]

# arguments: raw file, returned node, injected node, for one or more loops
set margins {}
foreach {file returned injected} $argv {
    set index 0
    foreach plot [plots $file] {
        set ratios {}
        foreach back [raw::vector $plot v($returned)] forward [raw::vector $plot v($injected)] {
            lassign $back back_re back_im
            lassign $forward forward_re forward_im
            set denominator [expr {$forward_re * $forward_re + $forward_im * $forward_im}]
            lappend ratios [list [expr {-($back_re * $forward_re + $back_im * $forward_im) / $denominator}] [expr {-($back_im * $forward_re - $back_re * $forward_im) / $denominator}]]
        }
        lassign [meas::phase_margin [raw::real [raw::vector $plot frequency]] $ratios] margin crossover
        puts [format "%s case %d: phase margin %.1f deg at %.4g Hz" $file $index $margin $crossover]
        lappend margins $margin
        incr index
    }
}
lassign [meas::worst min $margins] worst
figure pm_deg $worst
