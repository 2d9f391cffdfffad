source [file join [file dirname [info script]] common.tcl]

set gain [logged gain_1k_db]
if {abs($gain - 20.0) > 0.05} {
    error "the control search ended at $gain dB, not 20 dB"
}

set plot [lindex [plots bandwidth.raw] 0]
set frequencies [raw::real [raw::vector $plot frequency]]
set gains {}
foreach out [raw::vector $plot v(vout)] in [raw::vector $plot v(vin)] {
    lassign $out out_re out_im
    lassign $in in_re in_im
    lappend gains [db [expr {hypot($out_re, $out_im) / hypot($in_re, $in_im)}]]
}
figure flatness_db [meas::flatness $frequencies $gains 1e3 20 20e3]
figure gain_20k_db [expr {[meas::at $frequencies $gains 20e3] - [meas::at $frequencies $gains 1e3]}]
figure gain_20_db [expr {[meas::at $frequencies $gains 20] - [meas::at $frequencies $gains 1e3]}]
