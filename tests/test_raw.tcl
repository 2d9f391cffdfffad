package require caplog::raw

case raw_ascii {
    set plot [lindex [raw::read [file join $cases sine_h2.ascii]] 0]
    if {[raw::names $plot] ne {time v(out) v(in)}} { error "names [raw::names $plot]" }
    set times [raw::vector $plot time]
    near [lindex $times 0] 0.0 1e-18 "first time"
    near [llength $times] [dict get $plot points] 0 "point count"
}

case raw_binary_equals_ascii {
    set ascii [lindex [raw::read [file join $cases sine_h2.ascii]] 0]
    set binary [lindex [raw::read [file join $cases sine_h2.bin]] 0]
    foreach a [raw::vector $ascii v(out)] b [raw::vector $binary V(OUT)] {
        near $b $a 1e-12 "binary value"
    }
}

case raw_complex {
    set plot [lindex [raw::read [file join $cases loop.ascii]] 0]
    lassign [lindex [raw::vector $plot loop] 0] re im
    near $re 990.09 0.02 "real part at 10 Hz"
    near $im -99.109 0.02 "imaginary part at 10 Hz"
}

case raw_truncated_ascii_fails {
    fails {raw::read [file join $cases truncated.ascii]} "raw:*truncated*"
}

case raw_truncated_binary_fails {
    fails {raw::read [file join $cases truncated.bin]} "raw:*truncated*"
}

case raw_garbled_fails {
    fails {raw::read [file join $cases garbled.ascii]} "raw:*bad value*"
}

case raw_missing_fails {
    fails {raw::read [file join $cases no_such_file.ascii]} "raw: cannot read*"
}

case raw_unknown_vector_fails {
    set plot [lindex [raw::read [file join $cases sine_h2.ascii]] 0]
    fails {raw::vector $plot v(nowhere)} "raw: no vector*"
}

# ngspice's own ascii and binary writers, on a known tone
case raw_from_ngspice {
    if {[auto_execok ngspice] eq ""} { error "ngspice is not installed" }
    set folder [file join [pwd] build tests raw]
    file mkdir $folder
    set deck [file join $folder tone.sp]
    set channel [open $deck w]
    puts $channel "tone for the raw reader\nb1 out 0 v = 0.5*sin(6.283185307*1e3*time) + 0.005*sin(2*6.283185307*1e3*time)\nr1 out 0 1k"
    puts $channel ".control\nset num_threads=1\ntran 2u 4m\nset filetype=ascii\nwrite [file join $folder tone_ascii.raw] v(out)\nset filetype=binary\nwrite [file join $folder tone_binary.raw] v(out)\n.endc\n.end"
    close $channel
    exec ngspice -b $deck >& [file join $folder tone.log]
    set results {}
    foreach kind {ascii binary} {
        set plot [lindex [raw::read [file join $folder tone_$kind.raw]] 0]
        lappend results [meas::thd [raw::vector $plot time] [raw::vector $plot v(out)] 1e3 3 5]
    }
    near [lindex $results 0] 1.0 0.01 "ascii thd"
    near [lindex $results 1] 1.0 0.01 "binary thd"
}
