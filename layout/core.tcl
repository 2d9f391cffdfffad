# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# writes build/layout/gain_core.gds and build/layout/bias_gen.gds

set out build/layout
if {[info exists env(CORE_LAYOUT_DIR)]} {
    set out $env(CORE_LAYOUT_DIR)
}
file mkdir $out

# gain core

proc draw_gain_core {} {
}

# standby bias generator

proc draw_bias_gen {} {
}

# both cells, each into its own file

foreach cell {gain_core bias_gen} {
    load $cell -silent
    draw_$cell
    select top cell
    gds write [file join $out $cell.gds]
}
quit -noprompt
