source [file join [file dirname [info script]] common.tcl]

# arguments, one group for each loop: raw file, returned node, injected node,
# injection source. Each case of a loop is two plots, a voltage injection by
# the source and then a current injection into the injected node, combined by
# Middlebrook's method, since the injected node is a gate with capacitance.
set margins {}
foreach {file returned injected source} $argv {
    set cases [plots $file]
    if {[llength $cases] == 0 || [llength $cases] % 2} {
        error "$file holds [llength $cases] plots, not pairs"
    }
    set index 0
    foreach {voltage current} $cases {
        set ratios {}
        foreach back [raw::vector $voltage v($returned)] forward [raw::vector $voltage v($injected)] branch [raw::vector $current i($source)] {
            set tv [meas::cdiv [meas::cmul {-1.0 0.0} $back] $forward]
            set ti [meas::cdiv $branch [meas::cadd {1.0 0.0} [meas::cmul {-1.0 0.0} $branch]]]
            lappend ratios [meas::middlebrook $tv $ti]
        }
        lassign [meas::phase_margin [raw::real [raw::vector $voltage frequency]] $ratios] margin crossover
        puts [format "%s case %d: phase margin %.1f deg at %.4g Hz" $file $index $margin $crossover]
        lappend margins $margin
        incr index
    }
}
lassign [meas::worst min $margins] worst
figure pm_deg $worst
