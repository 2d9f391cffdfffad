# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# writes build/layout/gain_core.gds and build/layout/bias_gen.gds

set out build/layout
if {[info exists env(CORE_LAYOUT_DIR)]} {
    set out $env(CORE_LAYOUT_DIR)
}
file mkdir $out

# gain core

proc draw_gain_core {} {
    set nmos sky130::sky130_fd_pr__nfet_01v8
    set pmos sky130::sky130_fd_pr__pfet_01v8

    # n quad in its p-well, p quad in its n-well, side by side
    set nblock [core_quad $nmos 20 0 0 {MN1A MN2A MN2B MN1B} \
        {SJINN SJOUTN GN1 GN2 EN}]

    # the p quad's n-well starts 5 um from the deep n-well (nwell.7 asks 4.5)
    set pcenter 58.64
    set pblock [core_quad $pmos 40 $pcenter 0 {MP1A MP2A MP2B MP1B} \
        {SJINP SJOUTP GP1 GP2 EP}]

    # n-well collar of the deep n-well at VDD
    lassign $nblock left bottom right top
    set inner [expr {$left - 0.5}]
    set lower [expr {$bottom - 0.5}]
    set collar [core_deep_well $inner $lower [expr {-$inner}] [expr {-$lower}]]
    core_label VDD metal1 [expr {$inner - 0.765}] 0

    # p-tap ring of the substrate at VSS around both blocks
    set well_top [expr {max([lindex $collar 3], $top + 0.4)}]
    set outer_left [expr {[lindex $collar 0] - 1.6}]
    set outer_right [expr {[lindex $pblock 2] + 0.4 + 1.6}]
    set outer_top [expr {$well_top + 1.6}]
    core_ring ptap $outer_left [expr {-$outer_top}] $outer_right $outer_top
    core_label VSS metal1 [expr {$outer_left + 0.1}] 0
}

proc core_box {x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [format %.3fum [expr {round($value * 200.0) / 200.0}]]
    }
    box {*}$coords
}

proc core_rect {layer x1 y1 x2 y2} {
    core_box $x1 $y1 $x2 $y2
    paint $layer
}

proc core_label {net layer x y} {
    core_box $x $y $x $y
    label $net c $layer
    port make
}

# via1 with its own metal pads, centred on x y
proc core_via1 {x y} {
    core_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    core_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    core_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc core_via2 {x y} {
    core_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    core_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    core_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# one kit transistor, placed by the lower left corner of its diffusion
proc core_device {device name nf gate_side x y {vias {}}} {
    if {$gate_side eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    if {[string match *pfet* $device]} {
        set margin 0.18
        set below [expr {$gate_side eq "top" ? 0.31 : 0.5}]
    } else {
        set margin 0
        set below [expr {$gate_side eq "top" ? 0.13 : 0.44}]
    }
    set left [expr {$x - $margin}]
    set lower [expr {$y - $below}]
    core_box $left $lower $left $lower
    magic::gencell $device $name w 20 l 0.5 nf $nf guard 0 {*}$vias {*}$contacts
    select cell $name
    lassign [box values] x1 y1
    if {$x1 != round($left * 200) || $y1 != round($lower * 200)} {
        error "$name placed at $x1 $y1, not at $left $lower"
    }
    select clear
}

# tap ring 0.6 um wide, outer edge given
proc core_ring {kind x1 y1 x2 y2} {
    if {$kind eq "ptap"} {
        set implant psd
        set contact psc
    } else {
        set implant nsd
        set contact nsc
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] \
        [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.6}] $y2] \
        [list [expr {$x2 - 0.6}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        core_rect $implant $a $b $c $d
        core_rect locali [expr {$a + 0.135}] [expr {$b + 0.135}] [expr {$c - 0.135}] [expr {$d - 0.135}]
        core_rect metal1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
    }
    foreach side $sides {
        lassign $side a b c d
        core_rect $contact [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
        core_rect mcon [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
    }
}

# deep n-well and its n-well collar, placed by the collar's inner edge
proc core_deep_well {x1 y1 x2 y2} {
    set deep [list [expr {$x1 - 1.065}] [expr {$y1 - 1.065}] [expr {$x2 + 1.065}] [expr {$y2 + 1.065}]]
    set outer [list [expr {$x1 - 1.565}] [expr {$y1 - 1.565}] [expr {$x2 + 1.565}] [expr {$y2 + 1.565}]]
    core_rect dnwell {*}$deep
    lassign $outer a b c d
    core_rect nwell $a $b $c $y1
    core_rect nwell $a $y2 $c $d
    core_rect nwell $a $b $x1 $d
    core_rect nwell $x2 $b $c $d
    core_ring ntap [expr {$x1 - 0.865}] [expr {$y1 - 0.865}] [expr {$x2 + 0.865}] [expr {$y2 + 0.865}]
    return $outer
}

# Cross-coupled quad of two devices, 1A 2A over 2B 1B, with a dummy at each
# row end. Rows are 20 um fingers with the gate contacts on the outer side
# and the shared source strap between the rows. Returns the outer edge of the
# strap's tap ring.
proc core_quad {device nf x0 y0 names nets} {
    lassign $names unit1a unit2a unit2b unit1b
    lassign $nets drain1 drain2 gate1 gate2 strap
    set pitch 0.79
    set half [expr {$nf * $pitch}]
    set pdevice [string match *pfet* $device]
    set prefix [expr {$pdevice ? "DP" : "DN"}]

    # units and dummies
    set row_top [expr {$y0 + 2.0}]
    set row_bottom [expr {$y0 - 22.0}]
    set x_left [expr {$x0 - $half - 0.145}]
    set x_right [expr {$x0 - 0.145}]
    set x_dummy_left [expr {$x_left - $pitch}]
    set x_dummy_right [expr {$x0 + $half - 0.145}]
    # The kit contacts only the middle 4 um of each finger, to keep the summing
    # junctions light. Sources get the rest of their contacts drawn below,
    # except the end ones, which the dummies contact in full.
    set drains_bare {diffcov 20 viasrc 0 viadrn 0}
    core_device $device $unit1a $nf top $x_left $row_top $drains_bare
    core_device $device $unit2a $nf top $x_right $row_top $drains_bare
    core_device $device $unit2b $nf bottom $x_left $row_bottom $drains_bare
    core_device $device $unit1b $nf bottom $x_right $row_bottom $drains_bare
    core_device $device ${prefix}0 1 top $x_dummy_left $row_top
    core_device $device ${prefix}1 1 top $x_dummy_right $row_top
    core_device $device ${prefix}2 1 bottom $x_dummy_left $row_bottom
    core_device $device ${prefix}3 1 bottom $x_dummy_right $row_bottom

    # tap ring of the strap net
    set diff_edge [expr {$half + $pitch + 0.145}]
    set ring_x [expr {$diff_edge + 1.2}]
    set ring_y 24.9
    set kind [expr {$pdevice ? "ntap" : "ptap"}]
    core_ring $kind [expr {$x0 - $ring_x}] [expr {$y0 - $ring_y}] [expr {$x0 + $ring_x}] [expr {$y0 + $ring_y}]
    set ring_metal [expr {$ring_x - 0.05}]
    set ring_center [expr {$ring_x - 0.3}]
    if {$pdevice} {
        set margin 0.4
        core_rect nwell [expr {$x0 - $ring_x - $margin}] [expr {$y0 - $ring_y - $margin}] \
            [expr {$x0 + $ring_x + $margin}] [expr {$y0 + $ring_y + $margin}]
    }

    # strap between the rows, metal1 under metal2
    core_rect metal1 [expr {$x0 - $ring_metal}] [expr {$y0 - 1.6}] [expr {$x0 + $ring_metal}] [expr {$y0 + 1.6}]
    core_rect metal2 [expr {$x0 - $ring_metal}] [expr {$y0 - 1.6}] [expr {$x0 + $ring_metal}] [expr {$y0 + 1.6}]
    core_rect via1 [expr {$x0 - $ring_metal + 0.1}] [expr {$y0 - 1.4}] [expr {$x0 + $ring_metal - 0.1}] [expr {$y0 + 1.4}]
    core_label $strap metal2 $x0 [expr {$y0 + 1.5}]

    # tap under the strap; no finger is then more than 15 um from a tap
    set implant [expr {$pdevice ? "nsd" : "psd"}]
    set contact [expr {$pdevice ? "nsc" : "psc"}]
    set tap_end [expr {$ring_x - 0.3}]
    core_rect $implant [expr {$x0 - $tap_end}] [expr {$y0 - 0.8}] [expr {$x0 + $tap_end}] [expr {$y0 + 0.8}]
    core_rect locali [expr {$x0 - $tap_end}] [expr {$y0 - 0.58}] [expr {$x0 + $tap_end}] [expr {$y0 + 0.58}]
    core_rect $contact [expr {$x0 - $tap_end + 0.6}] [expr {$y0 - 0.5}] [expr {$x0 + $tap_end - 0.6}] [expr {$y0 + 0.5}]
    core_rect mcon [expr {$x0 - $tap_end + 0.6}] [expr {$y0 - 0.5}] [expr {$x0 + $tap_end - 0.6}] [expr {$y0 + 0.5}]

    # Sources are contacted over their full length but carry metal1 only where
    # they meet the strap, because metal1 beside the drain contacts would load
    # the summing junctions. The local interconnect adds about 25 ohm to an n
    # device and 13 ohm to a p device, 0.15 mV at the 6 uA signal peak.
    set diff_contact [expr {$pdevice ? "pdiffc" : "ndiffc"}]
    for {set k 0} {$k <= 2 * $nf} {incr k 2} {
        set x [expr {$x0 - $half + $k * $pitch}]
        core_rect metal1 [expr {$x - 0.115}] [expr {$y0 + 1.5}] [expr {$x + 0.115}] [expr {$y0 + 3.5}]
        core_rect metal1 [expr {$x - 0.115}] [expr {$y0 - 3.5}] [expr {$x + 0.115}] [expr {$y0 - 1.5}]
        if {$k == 0 || $k == 2 * $nf} {
            continue
        }
        foreach {center side} [list [expr {$y0 + 12}] -1 [expr {$y0 - 12}] 1] {
            core_rect $diff_contact [expr {$x - 0.085}] [expr {$center + 2.19}] [expr {$x + 0.085}] [expr {$center + 9.94}]
            core_rect $diff_contact [expr {$x - 0.085}] [expr {$center - 9.94}] [expr {$x + 0.085}] [expr {$center - 2.19}]
            core_rect locali [expr {$x - 0.085}] [expr {$center - 10.02}] [expr {$x + 0.085}] [expr {$center + 10.02}]
            set near [expr {$center + $side * 9.94}]
            set far [expr {$center + $side * 8.56}]
            core_rect mcon [expr {$x - 0.085}] [expr {min($near, $far)}] [expr {$x + 0.085}] [expr {max($near, $far)}]
        }
    }

    # dummies: drain, source and gate on the strap
    foreach side {-1 1} {
        set outer [expr {$x0 + $side * ($half + $pitch)}]
        set gate [expr {$x0 + $side * ($half + 0.395)}]
        set reach [expr {$x0 + $side * $ring_metal}]
        set edge [expr {$outer - $side * 0.115}]
        core_rect metal1 [expr {min($reach, $edge)}] [expr {$y0 - 22.39}] [expr {max($reach, $edge)}] [expr {$y0 + 22.39}]
        foreach y [list [expr {$y0 + 22.16}] [expr {$y0 - 22.39}]] {
            set pad [expr {$gate - $side * 0.23}]
            core_rect metal1 [expr {min($outer, $pad)}] $y [expr {max($outer, $pad)}] [expr {$y + 0.23}]
        }
    }

    # drains: a band per device in each row, from its own unit to the riser
    set rise [expr {$half / 2}]
    set band_start [expr {$half - $pitch + 0.3}]
    set band_stop [expr {$pitch - 0.3}]
    foreach {y net unit reach} [list \
            [expr {$y0 + 12 + 1.5}] $drain1 -1 [expr {-$band_stop}] \
            [expr {$y0 + 12 - 1.5}] $drain2 1 $band_stop \
            [expr {$y0 - 12 + 1.5}] $drain1 1 [expr {-$rise - 0.2}] \
            [expr {$y0 - 12 - 1.5}] $drain2 -1 [expr {$rise + 0.2}]] {
        set end [expr {$x0 + $unit * $band_start}]
        set reach [expr {$x0 + $reach}]
        core_rect metal2 [expr {min($end, $reach)}] [expr {$y - 0.2}] [expr {max($end, $reach)}] [expr {$y + 0.2}]
        set start [expr {$unit < 0 ? 1 : $nf + 1}]
        for {set k $start} {$k < $start + $nf} {incr k 2} {
            set x [expr {$x0 - $half + $k * $pitch}]
            core_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            core_via1 $x $y
        }
    }
    foreach {net x low high} [list \
            $drain1 [expr {$x0 - $rise}] [expr {$y0 - 10.5}] [expr {$y0 + 13.5}] \
            $drain2 [expr {$x0 + $rise}] [expr {$y0 - 13.5}] [expr {$y0 + 10.5}]] {
        core_rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
        core_via2 $x $low
        core_via2 $x $high
        core_label $net metal3 $x [expr {($low + $high) / 2}]
    }

    # Gates: a metal1 comb over each unit's contacts and two metal2 tracks on
    # each side. A gate takes the outer track above and the inner one below,
    # so both risers are the same length.
    set comb_start [expr {$half - 0.165}]
    set inner_offset 22.4
    set outer_offset 23.5
    foreach side {1 -1} {
        set pad [expr {$y0 + $side * 22.16}]
        set comb [expr {$y0 + $side * 23.74}]
        core_rect metal1 [expr {$x0 - $comb_start}] [expr {min($pad, $comb)}] [expr {$x0 - 0.165}] [expr {max($pad, $comb)}]
        core_rect metal1 [expr {$x0 + 0.165}] [expr {min($pad, $comb)}] [expr {$x0 + $comb_start}] [expr {max($pad, $comb)}]
    }
    foreach {net side offset riser unit} [list \
            $gate1 1 $outer_offset -1 -1 \
            $gate1 -1 $inner_offset -1 1 \
            $gate2 1 $inner_offset 1 1 \
            $gate2 -1 $outer_offset 1 -1] {
        set y [expr {$y0 + $side * $offset}]
        set x_riser [expr {$x0 + $riser * $ring_center}]
        set x_far [expr {$x0 - $riser * $comb_start}]
        set x_end [expr {$x_riser + $riser * 0.2}]
        core_rect metal2 [expr {min($x_end, $x_far)}] [expr {$y - 0.2}] [expr {max($x_end, $x_far)}] [expr {$y + 0.2}]
        set near [expr {$x0 + $unit * 0.6}]
        set far [expr {$x0 + $unit * ($half - 0.6)}]
        core_rect via1 [expr {min($near, $far)}] [expr {$y - 0.13}] [expr {max($near, $far)}] [expr {$y + 0.13}]
        core_via2 $x_riser $y
    }
    foreach {net riser top bottom} [list \
            $gate1 -1 $outer_offset $inner_offset \
            $gate2 1 $inner_offset $outer_offset] {
        set x [expr {$x0 + $riser * $ring_center}]
        core_rect metal3 [expr {$x - 0.2}] [expr {$y0 - $bottom - 0.2}] [expr {$x + 0.2}] [expr {$y0 + $top + 0.2}]
        core_label $net metal3 $x $y0
    }

    return [list [expr {$x0 - $ring_x}] [expr {$y0 - $ring_y}] [expr {$x0 + $ring_x}] [expr {$y0 + $ring_y}]]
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
