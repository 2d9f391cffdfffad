# symmetry-trim search and THD of one mismatch sample, a command bench

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root scripts lib]
package require caplog::raw
package require caplog::measure
package require caplog::cost

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "$name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)
cd $run

# the same ngspice settings as the deck benches, operating points by power-up transient
set channel [open .spiceinit w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\noptran 0 0 0 1u 1m 0"
close $channel

set step 0.25

proc write_deck {name control} {
    global env root
    set channel [open $name.sp w]
    puts $channel "caplog symmetry trim, $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root spice caplog.spice]"
    puts $channel ".include [file join $root benches fixture.spice]"
    puts $channel "vsupply vdd 0 {vdd}\nvground vss 0 0"
    puts $channel "xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog"
    puts $channel ".control\nset num_threads=1\nset appendwrite\nsave v(vin) v(vout)"
    puts $channel $control
    puts $channel "rusage totalcputime\n.endc\n.end"
    close $channel
}

proc simulate {name} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        puts stderr "ngspice failed on $name: $message"
        exit 1
    }
    set channel [open $name.log]
    set log [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|Timestep too small|singular matrix).*$} $log line]} {
        puts stderr "ngspice reported a problem in $name: $line"
        exit 1
    }
}

proc code_lines {code} {
    set lines {}
    foreach bit {3 2 1 0} {
        lappend lines "alterparam trim$bit=[expr {($code >> $bit) & 1}]"
    }
    return [join $lines "\n"]
}

proc symmetry_lines {file} {
    global step
    set lines {}
    foreach offset [list 0 $step -$step] {
        lappend lines "alterparam vin_offset=$offset" "reset" "op" "write $file v(vin) v(vout)"
    }
    return [join $lines "\n"]
}

# even part of the dc transfer at 0 dB for each code
proc symmetry {plots} {
    set result {}
    foreach {zero plus minus} $plots {
        lappend result [expr {[raw::vector $plus v(vout)] + [raw::vector $minus v(vout)] - 2.0 * [raw::vector $zero v(vout)]}]
    }
    return $result
}

# each round of the search simulates the codes it asks for, and no code is
# tried twice
set known [dict create]
set searches {}
while {1} {
    lassign [meas::trim_search $known] state codes
    if {$state eq "done"} {
        set chosen $codes
        break
    }
    set name trim_search_[expr {[llength $searches] + 1}]
    lappend searches $name
    if {[llength $searches] > 16} {
        puts stderr "the trim search did not end"
        exit 1
    }
    set control {}
    foreach code $codes {
        lappend control [code_lines $code] [symmetry_lines $name.raw]
    }
    file delete -force $name.raw
    write_deck $name [join $control "\n"]
    simulate $name
    set plots [raw::read $name.raw]
    if {[llength $plots] != 3 * [llength $codes]} {
        puts stderr "expected [expr {3 * [llength $codes]}] operating points in $name, found [llength $plots]"
        exit 1
    }
    foreach code $codes error [symmetry $plots] {
        dict set known $code $error
    }
}

# THD at the chosen code and at mid-code, in one run; its first operating
# points repeat the search at the chosen code, to show that the mismatch
# draw is the same as in the search run
set tone "alterparam vin_offset=0\nalterparam vin_peak=0.25\nreset\ntran 1u 6m 0 1u\nwrite TONE v(vin) v(vout)\nalterparam vin_peak=0"
set control [list [code_lines $chosen] [symmetry_lines trim_check.raw] [string map {TONE trim_tone_chosen.raw} $tone]]
lappend control [code_lines 8] [string map {TONE trim_tone_mid.raw} $tone]
file delete -force trim_check.raw trim_tone_chosen.raw trim_tone_mid.raw
write_deck trim_thd [join $control "\n"]
simulate trim_thd
set check [lindex [symmetry [raw::read trim_check.raw]] 0]
set searched [dict get $known $chosen]
if {abs($check - $searched) > 1e-6 + 1e-3 * abs($check)} {
    puts stderr "the second run does not repeat the search: $check against $searched"
    exit 1
}

set results {}
foreach file {trim_tone_chosen.raw trim_tone_mid.raw} {
    set plot [lindex [raw::read $file] 0]
    lappend results [meas::thd [raw::vector $plot time] [raw::vector $plot v(vout)] 1e3 4 10]
}
puts [format "trim_code = %d" $chosen]
puts [format "symmetry_mid_mv = %.6g" [expr {1e3 * [dict get $known 8]}]]
puts [format "symmetry_trimmed_mv = %.6g" [expr {1e3 * $searched}]]
foreach code {7 15} {
    puts [format "symmetry_code%d_mv = %.6g" $code [expr {1e3 * [dict get $known $code]}]]
}
puts [format "trim_codes_tried = %d" [dict size $known]]
puts [format "thd_trimmed_pct = %.6g" [lindex $results 0]]
puts [format "thd_untrimmed_pct = %.6g" [lindex $results 1]]

# time of every simulation, read by scripts/doc/cost.tcl
set seconds 0.0
foreach name [concat $searches trim_thd] {
    set seconds [expr {$seconds + [cost::seconds $name.log]}]
}
puts [format "Total elapsed time (seconds) = %.3f" $seconds]
