#!/usr/bin/env tclsh
# runs every tests/test_*.tcl and ends with the count line

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] scripts lib]
set cases [file join $here cases]

set passed 0
set failed {}
set misses {}

# a case that is known to fail stays listed here with its reason
set listed {}
if {[file exists [file join $here misses.txt]]} {
    set channel [open [file join $here misses.txt]]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*([\w:.-]+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
            dict set listed $name $reason
        }
    }
    close $channel
}

proc case {name body} {
    global passed failed misses listed
    if {[catch {uplevel #0 $body} message]} {
        if {[dict exists $listed $name]} {
            lappend misses "$name: $message ([dict get $listed $name])"
        } else {
            lappend failed "$name: $message"
        }
    } else {
        if {[dict exists $listed $name]} {
            lappend failed "$name: passes but is listed as a miss"
        } else {
            incr passed
        }
    }
}

proc near {value expected tolerance {what value}} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: $script"
    }
    if {![string match $pattern $message]} {
        error "wrong error '$message', expected '$pattern'"
    }
}

foreach file [lsort [glob -directory $here test_*.tcl]] {
    source $file
}

foreach line $failed {
    puts "FAIL $line"
}
foreach line $misses {
    puts "listed miss $line"
}
puts "[expr {$passed}] passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
