# simulation time of each bench in a signoff run folder, from the logs that
# each simulation leaves there

namespace eval ::cost {
    variable order {tt ss_cold ff_hot}
}

# seconds of one simulation: the last elapsed-time line of its log, which
# every deck prints with 'rusage totalcputime' and trim.tcl as the sum of its runs
proc ::cost::seconds {log} {
    if {![file isfile $log]} {
        error "cost: no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^Total elapsed time \(seconds\) = (\S+)} $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "cost: no elapsed time in $log"
    }
    if {![regexp {^[0-9]+(\.[0-9]*)?$} $found]} {
        error "cost: bad elapsed time '$found' in $log"
    }
    return $found
}

# the log of every simulation below a spec folder, as {bench corner seconds}.
# signoff runs each bench in BENCH/CORNER, a row's other supply or
# temperature in BENCH/CORNER_vdd_1.62 and each mismatch sample in
# BENCH/CORNER_sample_N, and keeps a deck's output in run.log and a
# command's in command.log.
proc ::cost::Logs {spec} {
    set records {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
            set corner [regsub {_sample_\d+$} [file tail $run] ""]
            set row [file tail $bench]
            if {[regexp {^(.+?)_((?:vdd|temp)_.+)$} $corner -> corner condition]} {
                append row " at [regsub {_} $condition =]"
            }
            set log [file join $run run.log]
            if {![file exists $log] && [file exists [file join $run command.log]]} {
                set log [file join $run command.log]
            }
            lappend records [list $row $corner [seconds $log]]
        }
    }
    return $records
}

# {row corner seconds runs} for a run folder: a row for each bench and one
# for each planted fault's reruns
proc ::cost::collect {folder} {
    if {![file isdirectory $folder]} {
        error "cost: no run folder $folder"
    }
    set spec [file join $folder spec]
    if {![file isdirectory $spec]} {
        error "cost: no spec folder in $folder"
    }
    set records [Logs $spec]
    foreach fault [lsort [glob -nocomplain -types d -directory [file join $folder faults] *]] {
        set rerun [file join $fault run spec]
        if {![file isdirectory $rerun]} {
            continue
        }
        foreach record [Logs $rerun] {
            lassign $record bench corner seconds
            lappend records [list "fault [file tail $fault] ($bench)" $corner $seconds]
        }
    }
    if {$records eq {}} {
        error "cost: no simulation in $folder"
    }
    return [Sum $records]
}

proc ::cost::Sum {records} {
    set sums [dict create]
    foreach record $records {
        lassign $record row corner seconds
        dict update sums [list $row $corner] entry {
            if {![info exists entry]} {
                set entry {0.0 0}
            }
            lassign $entry total runs
            set entry [list [expr {$total + $seconds}] [expr {$runs + 1}]]
        }
    }
    set result {}
    dict for {key entry} $sums {
        lappend result [list {*}$key {*}$entry]
    }
    return $result
}

# the verdict of a run folder's report, empty for signoff sim, which writes none
proc ::cost::verdict {folder} {
    if {![file exists [file join $folder report.json]]} {
        return ""
    }
    set channel [open [file join $folder report.json]]
    set text [read $channel]
    close $channel
    if {![regexp {"verdict"\s*:\s*"(\w+)"} $text -> verdict]} {
        error "cost: no verdict in [file join $folder report.json]"
    }
    return $verdict
}

# corners in the usual order, others after them
proc ::cost::corners {sums} {
    variable order
    set seen {}
    foreach sum $sums {
        lappend seen [lindex $sum 1]
    }
    set seen [lsort -unique $seen]
    set result {}
    foreach corner $order {
        if {$corner in $seen} {
            lappend result $corner
        }
    }
    foreach corner $seen {
        if {$corner ni $result} {
            lappend result $corner
        }
    }
    return $result
}

# rst list-table of seconds by row and corner, with row and column totals
proc ::cost::table {sums} {
    set corners [corners $sums]
    set rows {}
    set cells [dict create]
    set runs [dict create]
    foreach sum $sums {
        lassign $sum row corner seconds count
        if {$row ni $rows} {
            lappend rows $row
        }
        dict set cells $row $corner $seconds
        dict set runs $row $corner $count
    }
    set benches [lsort [lsearch -all -inline -not $rows {fault *}]]
    set faults [lsort [lsearch -all -inline $rows {fault *}]]

    set text ".. list-table::\n   :header-rows: 1\n\n   * - Bench\n"
    foreach corner $corners {
        append text "     - $corner (s)\n"
    }
    append text "     - All corners (s)\n"
    set totals [dict create]
    set grand 0.0
    foreach row [concat $benches $faults] {
        append text "   * - [Label $row $runs]\n"
        set sum 0.0
        foreach corner $corners {
            if {[dict exists $cells $row $corner]} {
                set seconds [dict get $cells $row $corner]
                append text "     - [format %.0f $seconds]\n"
                set sum [expr {$sum + $seconds}]
                if {![dict exists $totals $corner]} {
                    dict set totals $corner 0.0
                }
                dict set totals $corner [expr {[dict get $totals $corner] + $seconds}]
            } else {
                append text "     -\n"
            }
        }
        append text "     - [format %.0f $sum]\n"
        set grand [expr {$grand + $sum}]
    }
    append text "   * - Total\n"
    foreach corner $corners {
        append text "     - [format %.0f [dict get $totals $corner]]\n"
    }
    append text "     - [format %.0f $grand]\n"
    return [list $text $grand]
}

# a bench's name, with its number of mismatch samples where it has any
proc ::cost::Label {row runs} {
    set counts [lsort -integer -unique [dict values [dict get $runs $row]]]
    if {$counts eq {1}} {
        return $row
    }
    return "$row, [join $counts { or }] samples"
}

package provide caplog::cost 1.0
