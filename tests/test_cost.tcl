package require caplog::cost

proc cost_entry {sums row corner} {
    foreach sum $sums {
        if {[lindex $sum 0] eq $row && [lindex $sum 1] eq $corner} {
            return [lrange $sum 2 3]
        }
    }
    error "no entry for $row at $corner"
}

# a copy of the synthetic run that a case may damage
proc cost_copy {name} {
    global cases
    set folder [file join [pwd] build tests cost $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $cases cost_run] $folder
    return $folder
}

case cost_sums {
    set sums [cost::collect [file join $cases cost_run]]
    foreach {row corner seconds runs} {
        gainlaw tt 100.25 1
        gainlaw ss_cold 200.5 1
        gainlaw ff_hot 150 1
        trim tt 22.5 2
        {fault swapped_n_gates (function)} tt 30 1
        {fault swapped_n_gates (function)} ss_cold 40 1
        {headroom at vdd=1.62} ss_cold 60 1
    } {
        lassign [cost_entry $sums $row $corner] got count
        near $got $seconds 1e-9 "$row at $corner"
        near $count $runs 0 "runs of $row at $corner"
    }
    if {[llength $sums] != 7} { error "[llength $sums] entries: $sums" }
}

case cost_table_totals {
    lassign [cost::table [cost::collect [file join $cases cost_run]]] text total
    near $total 603.25 1e-9 "total"
    if {[cost::corners [cost::collect [file join $cases cost_run]]] ne {tt ss_cold ff_hot}} { error "corner order" }
    if {![string match "*   * - trim, 2 samples\n     - 22\n     -\n     -\n     - 22\n*" $text]} { error "trim row in\n$text" }
    if {![string match "*   * - Total\n     - 153\n     - 300\n     - 150\n     - 603\n" $text]} { error "total row in\n$text" }
}

case cost_verdict {
    if {[cost::verdict [file join $cases cost_run]] ne "OPEN"} { error "verdict" }
    set folder [cost_copy no_report]
    file delete [file join $folder report.json]
    if {[cost::verdict $folder] ne ""} { error "a folder without a report has a verdict" }
}

case cost_missing_line_fails {
    set folder [cost_copy no_line]
    set channel [open [file join $folder spec gainlaw ss_cold run.log] w]
    puts $channel "Note: Simulation executed from .control section"
    close $channel
    fails {cost::collect $folder} "cost: no elapsed time in *ss_cold*"
}

case cost_garbled_time_fails {
    set folder [cost_copy garbled]
    set channel [open [file join $folder spec trim tt_sample_2 command.log] w]
    puts $channel "Total elapsed time (seconds) = 1.2.3"
    close $channel
    fails {cost::collect $folder} "cost: bad elapsed time '1.2.3'*"
}

case cost_missing_log_fails {
    set folder [cost_copy no_log]
    file delete [file join $folder faults swapped_n_gates run spec function tt run.log]
    fails {cost::collect $folder} "cost: no log *function*tt*"
}

case cost_missing_folder_fails {
    fails {cost::collect [file join $cases no_such_run]} "cost: no run folder*"
}
