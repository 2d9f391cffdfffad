package provide caplog::netlist 1.0

namespace eval netlist {}

# spice lines with their continuations joined
proc netlist::lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        regsub {\s+\$.*$} $line {} line
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Magic writes a device for every finger, which makes the whole VCA about four
# times slower in ngspice. The fingers of one transistor are joined back into
# instances with nf fingers and their share of the summed junction areas, as
# the schematic has them; drain and source are interchangeable, so a finger may
# come with them swapped.
proc netlist::fold {text} {
    set out {}
    set groups {}
    set order {}
    foreach line [lines $text] {
        if {![regexp -nocase {^x\S*\s+(.*)$} $line -> rest] || ![regexp {sky130_fd_pr__[np]fet_} $rest]} {
            lappend out $line
            continue
        }
        set words [regexp -all -inline {\S+} $rest]
        if {[llength $words] < 5} {
            error "netlist: unparsed transistor '$line'"
        }
        lassign $words drain gate source body model
        set values {}
        foreach word [lrange $words 5 end] {
            if {![regexp {^(\w+)=([-+0-9.eE]+)(meg|[afpnumk]?)$} [string tolower $word] -> key value suffix] || ![string is double -strict $value]} {
                error "netlist: unparsed value '$word' in '$line'"
            }
            dict set values $key [expr {$value * [dict get {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1 k 1e3 meg 1e6} $suffix]}]
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "netlist: no $key in '$line'"
            }
        }
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $body {*}$ends [dict get $values w] [dict get $values l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key {nf 0 ad 0 as 0 pd 0 ps 0}
            lappend out [list fold $key]
        }
        set group [dict get $groups $key]
        dict incr group nf
        if {$drain eq [lindex $ends 0]} {
            set pairs {ad ad as as pd pd ps ps}
        } else {
            set pairs {ad as as ad pd ps ps pd}
        }
        foreach {to from} $pairs {
            dict set group $to [expr {[dict get $group $to] + [dict get $values $from]}]
        }
        dict set groups $key $group
    }

    set result {}
    set count 0
    foreach line $out {
        if {[lindex $line 0] ne "fold" || [llength $line] != 2} {
            lappend result $line
            continue
        }
        lassign [lindex $line 1] model gate body drain source width length
        set group [dict get $groups [lindex $line 1]]
        set fingers [dict get $group nf]

        # the kit's models stop near 1000 um of width in one instance
        set parts [expr {int(ceil($width * $fingers / 1000.0))}]
        for {set part 0} {$part < $parts} {incr part} {
            set share [expr {($fingers * ($part + 1)) / $parts - ($fingers * $part) / $parts}]
            set fraction [expr {double($share) / $fingers}]
            lappend result [format "Xfold%d %s %s %s %s %s W=%.6g L=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                [incr count] $drain $gate $source $body $model [expr {$width * $share}] $length $share \
                [expr {[dict get $group ad] * $fraction}] [expr {[dict get $group as] * $fraction}] \
                [expr {[dict get $group pd] * $fraction}] [expr {[dict get $group ps] * $fraction}]]
        }
    }
    return [join $result "\n"]
}
