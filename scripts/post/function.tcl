source [file join [file dirname [info script]] common.tcl]

foreach setting {low mid high} {
    set plot [lindex [plots function_$setting.raw] 0]
    set times [raw::vector $plot time]
    set output [raw::vector $plot v(vout)]
    set input [raw::vector $plot v(vin)]
    set out [lindex [meas::harmonics $times $output 1e3 2 1] 0]
    set in [lindex [meas::harmonics $times $input 1e3 2 1] 0]
    set gain($setting) [db [expr {$out / $in}]]
    figure gain_${setting}_db $gain($setting)
    figure phase_${setting}_deg [meas::phase $times $output $input 1e3 2]
}
figure span_db [expr {$gain(high) - $gain(low)}]
