source [file join [file dirname [info script]] common.tcl]

set plot [lindex [plots feedthrough.raw] 0]
set times [raw::vector $plot time]
set output [raw::vector $plot v(vout)]
set before [meas::at $times $output 0.99e-3]
set deviations {}
foreach time $times value $output {
    if {$time >= 1e-3} {
        lappend deviations [expr {$value - $before}]
    }
}
lassign [meas::worst absmax $deviations] peak
figure step_mv [expr {1e3 * abs($peak)}]
figure settled_shift_mv [expr {1e3 * ([lindex $output end] - $before)}]
