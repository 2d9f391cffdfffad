# ngspice raw files, ascii and binary

namespace eval ::raw {
    namespace export read vector names real
}

proc ::raw::read {path} {
    if {![file readable $path]} {
        error "raw: cannot read $path"
    }
    set channel [open $path rb]
    set content [::read $channel]
    close $channel
    if {[string length $content] == 0} {
        error "raw: $path is empty"
    }

    set plots {}
    set offset 0
    set total [string length $content]
    while {$offset < $total} {
        if {[string trim [string range $content $offset end]] eq ""} {
            break
        }
        lassign [ParsePlot $path $content $offset] plot offset
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "raw: no plot in $path"
    }
    return $plots
}

proc ::raw::NextLine {content offset} {
    set end [string first "\n" $content $offset]
    if {$end < 0} {
        return [list [string range $content $offset end] [string length $content]]
    }
    return [list [string range $content $offset [expr {$end - 1}]] [expr {$end + 1}]]
}

proc ::raw::ParsePlot {path content offset} {
    set plot [dict create title "" plotname "" flags "" names {} types {}]
    set variables -1
    set points -1
    set mode ""

    # header
    while {$offset < [string length $content]} {
        lassign [NextLine $content $offset] line offset
        set line [string trimright $line "\r"]
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw: $path: unreadable header line '$line'"
        }
        switch -- $key {
            "Title" { dict set plot title $value }
            "Date" - "Command" - "Option" { }
            "Plotname" { dict set plot plotname $value }
            "Flags" { dict set plot flags $value }
            "No. Variables" {
                if {![string is integer -strict $value] || $value < 1} {
                    error "raw: $path: bad variable count '$value'"
                }
                set variables $value
            }
            "No. Points" {
                if {![string is integer -strict $value] || $value < 1} {
                    error "raw: $path: bad point count '$value'"
                }
                set points $value
            }
            "Variables" {
                if {$variables < 1} {
                    error "raw: $path: variables listed before their count"
                }
                for {set index 0} {$index < $variables} {incr index} {
                    lassign [NextLine $content $offset] entry offset
                    set fields [regexp -all -inline {\S+} $entry]
                    if {[llength $fields] < 3 || [lindex $fields 0] != $index} {
                        error "raw: $path: bad variable line '$entry'"
                    }
                    dict lappend plot names [lindex $fields 1]
                    dict lappend plot types [lindex $fields 2]
                }
            }
            "Values" { set mode ascii }
            "Binary" { set mode binary }
            default {
                error "raw: $path: unknown header '$key'"
            }
        }
        if {$mode ne ""} {
            break
        }
    }
    if {$mode eq "" || $variables < 1 || $points < 1 || [llength [dict get $plot names]] != $variables} {
        error "raw: $path: incomplete header"
    }
    set complex [expr {[lsearch -exact [dict get $plot flags] complex] >= 0}]
    dict set plot complex $complex
    dict set plot points $points

    if {$mode eq "binary"} {
        set width [expr {$complex ? 16 : 8}]
        set length [expr {$variables * $points * $width}]
        if {$offset + $length > [string length $content]} {
            error "raw: $path: truncated binary data"
        }
        binary scan [string range $content $offset [expr {$offset + $length - 1}]] q* numbers
        set offset [expr {$offset + $length}]
        set columns [Columns $numbers $variables $points $complex]
    } else {
        lassign [AsciiValues $path $content $offset $variables $points $complex] columns offset
    }

    set data [dict create]
    foreach name [dict get $plot names] column $columns {
        dict set data $name $column
    }
    dict set plot data $data
    return [list $plot $offset]
}

proc ::raw::Columns {numbers variables points complex} {
    set columns {}
    for {set variable 0} {$variable < $variables} {incr variable} {
        set column {}
        for {set point 0} {$point < $points} {incr point} {
            if {$complex} {
                set base [expr {2 * ($point * $variables + $variable)}]
                lappend column [list [lindex $numbers $base] [lindex $numbers [expr {$base + 1}]]]
            } else {
                lappend column [lindex $numbers [expr {$point * $variables + $variable}]]
            }
        }
        lappend columns $column
    }
    return $columns
}

proc ::raw::AsciiValues {path content offset variables points complex} {
    set columns [lrepeat $variables {}]
    for {set point 0} {$point < $points} {incr point} {
        for {set variable 0} {$variable < $variables} {incr variable} {
            while 1 {
                if {$offset >= [string length $content]} {
                    error "raw: $path: truncated at point $point of $points"
                }
                lassign [NextLine $content $offset] line offset
                if {[string trim $line] ne ""} {
                    break
                }
            }
            set fields [regexp -all -inline {\S+} $line]
            if {$variable == 0} {
                if {[llength $fields] != 2 || [lindex $fields 0] != $point} {
                    error "raw: $path: bad value line '$line' at point $point"
                }
                set text [lindex $fields 1]
            } else {
                if {[llength $fields] != 1} {
                    error "raw: $path: bad value line '$line' at point $point"
                }
                set text [lindex $fields 0]
            }
            lset columns $variable end+1 [Number $path $text $complex]
        }
    }
    return [list $columns $offset]
}

proc ::raw::Number {path text complex} {
    if {$complex} {
        set parts [split $text ,]
        if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]] || ![string is double -strict [lindex $parts 1]]} {
            error "raw: $path: bad complex value '$text'"
        }
        return [list [expr {double([lindex $parts 0])}] [expr {double([lindex $parts 1])}]]
    }
    if {![string is double -strict $text]} {
        error "raw: $path: bad value '$text'"
    }
    return [expr {double($text)}]
}

proc ::raw::names {plot} {
    return [dict get $plot names]
}

# vector by name, case-insensitive as ngspice prints them
proc ::raw::vector {plot name} {
    set data [dict get $plot data]
    foreach key [dict keys $data] {
        if {[string equal -nocase $key $name]} {
            return [dict get $data $key]
        }
    }
    error "raw: no vector '$name' in plot '[dict get $plot plotname]'"
}

# real parts of a vector of a complex plot
proc ::raw::real {vector} {
    set result {}
    foreach value $vector {
        lappend result [lindex $value 0]
    }
    return $result
}

package provide caplog::raw 1.0
