package ifneeded caplog::raw 1.0 [list source [file join $dir raw.tcl]]
package ifneeded caplog::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded caplog::netlist 1.0 [list source [file join $dir netlist.tcl]]
package ifneeded caplog::cost 1.0 [list source [file join $dir cost.tcl]]
