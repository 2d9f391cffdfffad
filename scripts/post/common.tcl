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
