package require caplog::netlist

case fold_fingers {
    set text [join {
        ".subckt pair D1 D2 G S B"
        "X0 D1 G S B sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=0.5"
        "X1 S G D1 B sky130_fd_pr__nfet_01v8 ad=2.9 pd=0.02029k as=2.9 ps=20.29 w=20 l=0.5"
        "X2 D2 G S B sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29"
        "+ as=2.9 ps=20.29 w=20 l=0.5"
        "C0 D1 B 1.5f \$ **FLOATING"
        ".ends"
    } "\n"]
    set lines [split [netlist::fold $text] "\n"]
    if {[llength $lines] != 5} { error "[llength $lines] lines: $lines" }
    set first [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[lrange $first 1 5] ne {D1 G S B sky130_fd_pr__nfet_01v8}} { error "nodes [lrange $first 1 5]" }
    foreach {key expected} {W 40 L 0.5 nf 2 ad 5.8 as 8.7 pd 40.58 ps 60.87} {
        set word [lsearch -inline $first $key=*]
        near [lindex [split $word =] 1] $expected 1e-9 $key
    }
    if {![string match "Xfold2 D2 G S B * W=20 * nf=1 *" [lindex $lines 2]]} { error "second [lindex $lines 2]" }
    if {[lindex $lines 3] ne "C0 D1 B 1.5f"} { error "capacitor [lindex $lines 3]" }
}

case fold_keeps_other_devices {
    set text "X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=300\nX6 A B sky130_fd_pr__cap_mim_m3_1 l=25 w=25"
    if {[netlist::fold $text] ne $text} { error "changed: [netlist::fold $text]" }
}

case fold_other_lengths_stay_apart {
    set text "X0 D G S B sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=0.5\nX1 D G S B sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=1"
    if {[llength [split [netlist::fold $text] "\n"]] != 2} { error "joined: [netlist::fold $text]" }
}

case fold_unparsed_value_fails {
    fails {netlist::fold "X0 D G S B sky130_fd_pr__nfet_01v8 ad=2.9x pd=1 as=1 ps=1 w=20 l=0.5"} "netlist: unparsed value*"
}

case fold_missing_width_fails {
    fails {netlist::fold "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=0.5"} "netlist: no w*"
}

case fold_splits_wide_devices {
    set lines {}
    for {set finger 0} {$finger < 80} {incr finger} {
        lappend lines "X$finger D G S B sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=20 l=0.5"
    }
    set folded [split [netlist::fold [join $lines "\n"]] "\n"]
    if {[llength $folded] != 2} { error "[llength $folded] instances" }
    foreach line $folded {
        if {![string match "* W=800 L=0.5 nf=40 ad=40 as=120 pd=80 ps=160" $line]} { error "instance $line" }
    }
}
