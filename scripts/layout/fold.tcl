# tclsh scripts/layout/fold.tcl MAGIC.spice OUT.spice
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require caplog::netlist

lassign $argv source target
set channel [open $source]
set text [read $channel]
close $channel

if {![regexp -line -nocase {^\.subckt\s+(\S+)} $text -> cell]} {
    error "fold: no .subckt in $source"
}
set folded [netlist::fold $text]

# the junctions that spice/wells.spice puts beside this cell lose their
# capacitance, because Magic's wiring already holds the wells' area capacitance
set channel [open $target w]
puts $channel "* folded from Magic's extraction of [file tail $source] by scripts/layout/fold.tcl"
puts $channel $folded
puts $channel ".param [string tolower $cell]_well_capacitance=0"
close $channel
