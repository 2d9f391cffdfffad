# tclsh scripts/layout/fold.tcl MAGIC.spice OUT.spice
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require caplog::netlist

lassign $argv source target
set channel [open $source]
set text [read $channel]
close $channel

set folded [netlist::fold $text]
set channel [open $target w]
puts $channel "* folded from Magic's extraction of [file tail $source] by scripts/layout/fold.tcl"
puts $channel $folded
close $channel
