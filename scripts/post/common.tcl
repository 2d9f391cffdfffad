set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root scripts lib]
package require caplog::raw
package require caplog::measure

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
set run $env(SIGNOFF_DIR)

proc plots {name} {
    global run
    return [raw::read [file join $run $name]]
}

proc figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

proc db {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

# a value that the deck printed as "name = value"
proc logged {name} {
    global run
    set channel [open [file join $run run.log]]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^$name = (\\S+)\\s*$" $line -> value]} {
            set found $value
        }
    }
    if {![string is double -strict $found]} {
        error "the deck printed no value for $name"
    }
    return $found
}

# noise vectors that are whole devices, not one of their generators
proc noise_devices {plot} {
    set names [raw::names $plot]
    set devices {}
    foreach name $names {
        if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        foreach other $names {
            if {$other ne $name && ([string match "$other.*" $name] || [string match "${other}_*" $name])} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend devices $name
        }
    }
    return $devices
}
