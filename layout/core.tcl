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

# um to internal units of 5 nm
proc bias_i {um} {
    return [expr {int(round($um * 200.0))}]
}

# one cut and its two metals
proc bias_via {kind x y} {
    switch $kind {
        mcon {set cut 0.085; set lower locali; set upper metal1; set pad 0.16}
        via1 {set cut 0.13; set lower metal1; set upper metal2; set pad 0.16}
        via2 {set cut 0.14; set lower metal2; set upper metal3; set pad 0.19}
        via3 {set cut 0.16; set lower metal3; set upper metal4; set pad 0.19}
    }
    if {$kind eq "mcon"} {
        core_rect locali [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    } else {
        core_rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    core_rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    core_rect $kind [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc bias_label {net layer x y} {
    box values [bias_i $x] [bias_i $y] [bias_i $x] [bias_i $y]
    label $net c $layer
}

# generated cell centred on x y
proc bias_place {name x y} {
    select cell $name
    set bbox [box values]
    set dx [expr {[bias_i $x] - ([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
    set dy [expr {[bias_i $y] - ([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
    if {$dx != 0} {move e $dx}
    if {$dy != 0} {move n $dy}
    select clear
}

# strap from a terminal to its net's track in the channel below, or in the
# channel above once that channel is placed
proc bias_strap {net x y dir layer {via ""}} {
    global bias
    if {$dir eq "up"} {
        lappend bias(pending) [list $net $x $y $layer $via]
        return
    }
    bias_strap_draw $bias(row) $net $x $y $layer $via
}

proc bias_strap_draw {channel net x y layer via} {
    global bias
    if {![info exists bias(track,$channel,$net)]} {
        error "no track for $net in channel $channel"
    }
    set yt $bias(track,$channel,$net)
    set half [expr {$layer eq "metal2" ? 0.16 : 0.19}]
    core_rect $layer [expr {$x - $half}] [expr {min($y, $yt)}] [expr {$x + $half}] [expr {max($y, $yt)}]
    if {$via ne ""} {
        foreach kind $via {bias_via $kind $x $y}
    }
    bias_via [expr {$layer eq "metal2" ? "via2" : "via3"}] $x $yt
    lappend bias(xs,$channel,$net) $x
    lappend bias(straps) [list $channel $layer $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
}

# nets of an item above and below it
proc bias_item_nets {item} {
    switch [lindex $item 0] {
        mos {
            lassign $item kind name type w l nf d g s b
            return [list [list $d $g] [list $s $b]]
        }
        cap {
            lassign $item kind name w l nx ny top bottom
            return [list [list $top] [list $bottom]]
        }
        res {
            set up {}
            set down {}
            foreach tap [lindex $item 5] {
                lassign $tap net bar end
                if {$end eq "top"} {lappend up $net} else {lappend down $net}
            }
            return [list $up $down]
        }
        dnw {
            set up {}
            set down {VDD}
            foreach device [lrange $item 1 end] {
                lassign [bias_item_nets $device] u d
                set up [concat $up $u]
                set down [concat $down $d]
            }
            return [list $up $down]
        }
        default {return {{} {}}}
    }
}

# mos with its abutment box at x0 y0, drains and sources joined on metal2
# over the fingers and the body taken from the guard ring.  A device with an
# abutting neighbour on its right leaves that side of its ring without
# contacts, because the two cells' contact arrays on a shared edge are out
# of step (licon.2).
proc bias_mos {item x0 y0 {shared 0}} {
    lassign $item kind name type w l nf d g s b
    box values [bias_i $x0] [bias_i $y0] [bias_i $x0] [bias_i $y0]
    set right [expr {$shared ? 0 : 1}]
    if {$type eq "n"} {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf m 1 grc $right
        set polycont 0.275
    } else {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf $nf m 1 grc $right
        set polycont 0.32
    }
    select cell $name
    lassign [instance list abutment] ax1 ay1 ax2 ay2
    select clear
    set width [expr {($ax2 - $ax1) / 200.0}]
    set height [expr {($ay2 - $ay1) / 200.0}]
    set xc [expr {$x0 + $width / 2.0}]
    set yc [expr {$y0 + $height / 2.0}]
    set pitch [expr {$l + 0.29}]

    # gates
    set gfirst [expr {$xc - ($nf - 1) / 2.0 * $pitch}]
    set glast [expr {$xc + ($nf - 1) / 2.0 * $pitch}]
    set ygate [expr {$yc + $w / 2.0 + $polycont}]
    core_rect metal1 [expr {$gfirst - $l / 2.0 + 0.02}] [expr {$ygate - 0.115}] \
        [expr {$glast + $l / 2.0 - 0.02}] [expr {$ygate + 0.115}]

    # drains on even stripes, sources on odd ones
    set ydrain [expr {$yc + $w / 2.0 - 0.21}]
    set ysource [expr {$yc - $w / 2.0 + 0.21}]
    set xfirst [expr {$xc - $nf / 2.0 * $pitch}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$xfirst + $j * $pitch}]
        if {$j % 2 == 0} {
            bias_via via1 $x $ydrain
            set xdrain $x
        } else {
            bias_via via1 $x $ysource
            set xsource $x
        }
    }
    core_rect metal2 [expr {$xfirst - 0.16}] [expr {$ydrain - 0.16}] [expr {$xdrain + 0.16}] [expr {$ydrain + 0.16}]
    core_rect metal2 [expr {$xfirst + $pitch - 0.16}] [expr {$ysource - 0.16}] [expr {$xsource + 0.16}] [expr {$ysource + 0.16}]

    bias_strap $d $xfirst $ydrain up metal2
    bias_strap $g $glast [expr {$ygate + 0.05}] up metal2 via1
    bias_strap $s $xsource $ysource down metal2
    bias_strap $b $xfirst $y0 down metal2 {mcon via1}
    return [list $width $height]
}

# mim array, bottom plates joined on metal3 below it and top plates on metal4 above
proc bias_cap {item x0 y0} {
    lassign $item kind name w l nx ny top bottom
    set px [expr {$w + 3.06}]
    set py [expr {$l + 1.6}]
    set m3w [expr {$nx * $px - 1.2}]
    set m3h [expr {$ny * $py - 1.2}]
    set xc [expr {$x0 + $m3w / 2.0}]
    set yc [expr {$y0 + 1.6 + $m3h / 2.0}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx $nx ny $ny
    bias_place $name $xc $yc

    set m3left [expr {$xc - $m3w / 2.0}]
    set m3bottom [expr {$yc - $m3h / 2.0}]
    set m3top [expr {$yc + $m3h / 2.0}]
    core_rect metal3 $m3left [expr {$m3bottom - 1.6}] [expr {$m3left + $m3w}] $m3bottom

    for {set i 0} {$i < $nx} {incr i} {
        set capleft [expr {$m3left + $i * $px + 0.2}]
        core_rect metal4 [expr {$capleft + 0.5}] [expr {$m3top - 0.2 - $l / 2.0}] \
            [expr {$capleft + 2.5}] [expr {$m3top + 1.5}]
    }
    core_rect metal4 [expr {$m3left + 0.7}] [expr {$m3top + 1.0}] \
        [expr {$m3left + ($nx - 1) * $px + 2.7}] [expr {$m3top + 1.5}]

    bias_strap $top [expr {$m3left + 1.7}] [expr {$m3top + 1.25}] up metal4
    bias_strap $bottom [expr {$m3left + 1.7}] [expr {$m3bottom - 1.25}] down metal4 via3
    return [list $m3w [expr {$m3h + 3.1}]]
}

# res_high_po bars at 0.83 um pitch, joined as {first second end layer} and
# tapped as {net bar end}
proc bias_res {item x0 y0} {
    lassign $item kind name l nx joins taps
    set xc [expr {$x0 + 0.6 + ($nx - 1) / 2.0 * 0.83}]
    set yc [expr {$y0 + $l / 2.0 + 2.1}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $nx guard 0
    bias_place $name $xc $yc
    set xbar0 [expr {$xc - ($nx - 1) / 2.0 * 0.83}]
    set yvia(bot) [expr {$yc - $l / 2.0 - 1.0}]
    set yvia(top) [expr {$yc + $l / 2.0 + 1.0}]
    set ypad(bot) [list [expr {$yc - $l / 2.0 - 2.05}] [expr {$yc - $l / 2.0 - 0.2}]]
    set ypad(top) [list [expr {$yc + $l / 2.0 + 0.2}] [expr {$yc + $l / 2.0 + 2.05}]]

    foreach join $joins {
        lassign $join first second end layer
        set x1 [expr {$xbar0 + $first * 0.83}]
        set x2 [expr {$xbar0 + $second * 0.83}]
        if {$layer eq "metal1"} {
            core_rect metal1 [expr {$x1 - 0.125}] [lindex $ypad($end) 0] [expr {$x2 + 0.125}] [lindex $ypad($end) 1]
        } else {
            bias_via via1 $x1 $yvia($end)
            bias_via via1 $x2 $yvia($end)
            core_rect metal2 $x1 [expr {$yvia($end) - 0.16}] $x2 [expr {$yvia($end) + 0.16}]
        }
    }
    foreach tap $taps {
        lassign $tap net bar end
        set x [expr {$xbar0 + $bar * 0.83}]
        bias_strap $net $x $yvia($end) [expr {$end eq "top" ? "up" : "down"}] metal2 via1
    }
    return [list [expr {($nx - 1) * 0.83 + 1.2}] [expr {$l + 4.2}]]
}

# replicas in p-wells of their own, one deep n-well for both, with its n-well
# ring and the strip between the p-wells tied to VDD
proc bias_dnw {item x0 y0} {
    global bias
    set devices [lrange $item 1 end]
    set margin 1.0
    set strip 1.6
    set inset 1.03
    set xdev [expr {$x0 + 0.4 + $inset + $margin}]
    set ydev [expr {$y0 + 0.4 + $inset + $margin}]
    set holes {}
    set top 0
    foreach device $devices {
        lassign [bias_mos $device $xdev $ydev] width height
        lappend holes [list [expr {$xdev - $margin}] [expr {$ydev - $margin}] \
            [expr {$xdev + $width + $margin}] [expr {$ydev + $height + $margin}]]
        set top [expr {max($top, $ydev + $height + $margin)}]
        set xdev [expr {$xdev + $width + 2 * $margin + $strip}]
    }
    set right [expr {$xdev - $margin - $strip}]
    set dnw [list [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$right + $inset}] [expr {$top + $inset}]]
    set well [list $x0 $y0 [expr {$right + $inset + 0.4}] [expr {$top + $inset + 0.4}]]
    core_rect dnwell {*}$dnw
    core_rect nwell {*}$well
    foreach hole $holes {
        box values {*}[lmap v $hole {bias_i $v}]
        erase nwell
    }

    # ring tap
    set ytap [expr {[lindex $dnw 1] + 0.3}]
    set xtap1 [expr {[lindex $dnw 0] + 0.3}]
    set xtap2 [expr {[lindex $dnw 2] - 0.3}]
    core_rect nsubdiff $xtap1 [expr {$ytap - 0.25}] $xtap2 [expr {$ytap + 0.25}]
    core_rect locali [expr {$xtap1 + 0.05}] [expr {$ytap - 0.085}] [expr {$xtap2 - 0.05}] [expr {$ytap + 0.085}]
    core_rect nsubdiffcont [expr {$xtap1 + 0.13}] [expr {$ytap - 0.085}] [expr {$xtap2 - 0.13}] [expr {$ytap + 0.085}]
    bias_strap VDD [expr {$xtap1 + 0.5}] $ytap down metal2 {mcon via1}

    foreach hole $holes device $devices {
        lassign $hole hx1 hy1 hx2 hy2
        puts [format "bias_gen: p-well of %s %.2f um2, %.2f um" [lindex $device 1] \
            [expr {($hx2 - $hx1) * ($hy2 - $hy1)}] [expr {2 * ($hx2 - $hx1 + $hy2 - $hy1)}]]
    }
    lassign $dnw dx1 dy1 dx2 dy2
    puts [format "bias_gen: deep n-well %.2f um2, %.2f um" \
        [expr {($dx2 - $dx1) * ($dy2 - $dy1)}] [expr {2 * ($dx2 - $dx1 + $dy2 - $dy1)}]]
    return [list [lindex $well 2] [expr {[lindex $well 3] - $y0}]]
}

proc draw_bias_gen {} {
    global bias
    array unset bias
    snap internal

    # resistor joins: serpentines, and pairs of interleaved chains of u-shaped 300 um units
    set serpentine {}
    for {set i 0} {$i < 31} {incr i} {
        lappend serpentine [list $i [expr {$i + 1}] [expr {$i % 2 ? "bot" : "top"}] metal1]
    }
    set pairs {}
    for {set k 0} {$k < 7} {incr k} {
        set a [expr {4 * $k}]
        lappend pairs [list $a [expr {$a + 1}] top metal1] [list [expr {$a + 2}] [expr {$a + 3}] bot metal1]
        if {$k < 6} {
            lappend pairs [list [expr {$a + 1}] [expr {$a + 4}] bot metal2] [list [expr {$a + 3}] [expr {$a + 6}] top metal2]
        }
    }
    set bends {{0 1 top metal1} {2 3 top metal1} {4 5 top metal1}}

    # rows from the bottom up, mos items with the finger width
    set rows {}
    lappend rows [list \
        [list res XRD 150 20 [lrange $serpentine 0 18] {{DB 0 bot} {ENREF 7 bot} {VMREF 9 bot} {EPREF 15 bot} {VDD 19 bot}}] \
        [list res XRT 150 14 [lrange $serpentine 0 12] {{VSS 0 bot} {TG 13 bot}}] \
        [list res XRL 150 8 [lrange $pairs 0 5] {{VMREF 0 bot} {DNR 5 bot} {VMREF 2 top} {DPR 7 top}}] \
        [list res XRXY 150 28 $pairs {{EN 0 bot} {SENX 5 bot} {VDD 25 bot} {VSS 2 top} {SENY 19 top} {EP 27 top}}] \
        [list res XRCF 150 32 [lrange $serpentine 0 30] {{NFC 0 bot} {NF 31 bot}}] \
        [list res XRR1 71 2 {{0 1 top metal1}} {{VSS 0 bot} {NS 1 bot}}] \
        [list res XRN1 50 2 {{0 1 top metal1}} {{NB 0 bot} {NZ 1 bot}}] \
        [list res XRP1 50 2 {{0 1 top metal1}} {{PB 0 bot} {PZ 1 bot}}] \
        [list res XRQ 1.5 6 $bends {{GNREP 0 bot} {GNB 1 bot} {GPREP 2 bot} {GPB 3 bot} {VBGATE 4 bot} {VBDRV 5 bot}}] \
        {cap XCF 25 25 4 4 NFC VSS} \
        {cap XCP2 24.75 24.75 2 4 GPB VSS} \
        {cap XCE2 24.75 24.75 2 4 EP EN} \
    ]
    lappend rows {
        {mos XMS1 n 1 1 1 DB DB VNB VSS}
        {mos XMS2 n 10 1 8 DB VNB VSS VSS}
        {mos XMR1 n 5 2 2 VNB VNB VSS VSS}
        {mos XMR2 n 5 2 16 VPB VNB NS VSS}
        {mos XMN1 n 5 2 1 NT VNB VSS VSS}
        {mos XMN7 n 5 2 12 GNB VNB VSS VSS}
        {mos XMP7 n 5 2 8 GPB VNB VSS VSS}
        {mos XMP1 n 5 2 1 PT VNB VSS VSS}
        {mos XME1 n 5 2 2 ET VNB VSS VSS}
        {mos XMN2 n 10 2 4 NA VMREF NT VSS}
        {mos XMN3 n 10 2 4 NB DNR NT VSS}
        {mos XMP2 n 10 2 4 PA VMREF PT VSS}
        {mos XMP3 n 10 2 4 PB DPR PT VSS}
        {mos XME2 n 10 4 2 EA SENY ET VSS}
        {mos XME3 n 10 4 2 VBDRV SENX ET VSS}
        {mos XMT2 n 10 1 4 TX TG VSS VSS}
        {mos XMT3 n 5 1 2 VPT TX TG VSS}
        {mos XMS3 n 1 0.5 2 NF BYPASS NFC VSS}
        {mos XMS7 n 1 1 1 BYPASS TIMER VSS VSS}
        {mos XMS5 n 1 1 1 TIMER DB VSS VSS}
        {gap 5.5}
        {mos XMS6 p 1 1 1 BYPASS TIMER VDD VDD}
        {mos XMS4 p 1 16 1 TIMER VPB VDD VDD}
    }

    # XMC1 is drawn as two halves of 16 fingers in rows of their own, which
    # keeps its 32 fingers of 16 um from making one row 530 um long
    lappend rows {
        {mos XMC1A n 1 16 16 PC NFC VSS VSS}
        {mos XMF8 n 1 16 1 DPR NF VSS VSS}
        {mos XMF4 n 1 16 1 ENREF NF VSS VSS}
    }
    lappend rows {
        {mos XMC1B n 1 16 16 PC NFC VSS VSS}
    }
    lappend rows {
        {mos XMF3 n 1 16 4 NF NF VSS VSS}
        {mos XMF5 n 1 16 4 PF NF VSS VSS}
    }
    lappend rows {
        {dnw {mos XMQN n 20 0.5 5 DNR GNREP ENREF ENREF} {mos XMV n 10 0.5 10 EP VBGATE EN EN}}
        {gap 5.5}
        {mos XMQP p 20 0.5 10 DPR GPREP EPREF EPREF}
        {cap XCN1 20 20 4 1 GNB NZ}
        {cap XCP1 20 20 4 1 GPB PZ}
        {cap XCS1 20 20 4 1 TIMER VSS}
        {cap XCE1 25 25 1 1 VBDRV EP}
        {cap XCT1 16 16 1 1 TX VSS}
        {cap XCX1 10 10 1 1 EN SENX}
        {cap XCY1 10 10 1 1 EP SENY}
    }
    lappend rows {
        {mos XMC2 p 2.5 1 4 PC PC VDD VDD}
        {mos XMC3 p 2.5 1 66 EP PC VDD VDD}
        {mos XMT4 p 5 0.5 8 VPT VPT VDD VDD}
        {mos XMF2 p 5 0.5 5 NF VPT VDD VDD}
        {mos XMN4 p 5 1 2 NA NA VDD VDD}
        {mos XMN5 p 5 1 2 NB NA VDD VDD}
        {mos XMN6 p 5 1 24 GNB NB VDD VDD}
        {mos XMP4 p 5 1 2 PA PA VDD VDD}
        {mos XMP5 p 5 1 2 PB PA VDD VDD}
        {mos XMP6 p 5 1 16 GPB PB VDD VDD}
        {mos XME4 p 5 2 2 EA EA VDD VDD}
        {mos XME5 p 5 2 2 VBDRV EA VDD VDD}
        {mos XMF6 p 2 8 4 PF PF VDD VDD}
        {mos XMF7 p 2 8 1 DNR PF VDD VDD}
        {mos XMF9 p 2 8 1 EPREF PF VDD VDD}
    }
    lappend rows {
        {mos XMF1 p 4 4 1 NF VPB VDD VDD}
        {mos XMT1 p 4 4 1 TX VPB VDD VDD}
        {mos XMO1 p 4 4 10 IB1 VPB VDD VDD}
        {mos XMO2 p 4 4 10 IB2 VPB VDD VDD}
        {mos XMR3 p 4 4 5 VNB VPB VDD VDD}
        {mos XMR4 p 4 4 5 VPB VPB VDD VDD}
        {mos XMO3 p 4 4 10 IBC VPB VDD VDD}
        {mos XMO4 p 4 4 1 IU VPB VDD VDD}
    }
    set nrows [llength $rows]

    # tracks in each channel, nets of the row below first and those of the row
    # above last, so that straps from the two rows do not cross
    for {set c 0} {$c <= $nrows} {incr c} {
        set below {}
        set above {}
        if {$c > 0} {
            foreach item [lindex $rows [expr {$c - 1}]] {
                foreach net [lindex [bias_item_nets $item] 0] {
                    if {$net ni $below} {lappend below $net}
                }
            }
        }
        if {$c < $nrows} {
            foreach item [lindex $rows $c] {
                foreach net [lindex [bias_item_nets $item] 1] {
                    if {$net ni $above} {lappend above $net}
                }
            }
        }
        set order {}
        foreach net $below {if {$net ni $above} {lappend order $net}}
        foreach net $below {if {$net in $above} {lappend order $net}}
        foreach net $above {if {$net ni $below} {lappend order $net}}
        set tracks($c) $order
    }

    # channels and rows
    set y 0.0
    set width 0.0
    set bias(pending) {}
    for {set c 0} {$c <= $nrows} {incr c} {
        set i 0
        foreach net $tracks($c) {
            set bias(track,$c,$net) [expr {$y + 0.8 + $i * 0.8}]
            incr i
        }
        set y [expr {$y + 0.8 + $i * 0.8 + 1.2}]
        foreach strap $bias(pending) {
            bias_strap_draw $c {*}$strap
        }
        set bias(pending) {}
        if {$c == $nrows} break

        set bias(row) $c
        set x 0.0
        set height 0.0
        set previous ""
        set items [lindex $rows $c]
        foreach item $items next [lrange $items 1 end] {
            set kind [lindex $item 0]
            if {$kind eq "gap"} {
                set x [expr {$x + [lindex $item 1]}]
                set previous gap
                continue
            }
            if {$previous ne "" && !($kind eq "mos" && $previous eq "mos")} {
                set x [expr {$x + 2.0}]
            }
            if {$kind eq "mos"} {
                lassign [bias_mos $item $x $y [expr {[lindex $next 0] eq "mos"}]] w h
            } else {
                lassign [bias_$kind $item $x $y] w h
            }
            set x [expr {$x + $w}]
            set height [expr {max($height, $h)}]
            set previous $kind
        }
        set width [expr {max($width, $x)}]
        set y [expr {$y + $height + 1.5}]
    }

    # metal4 spines at the right for nets in more than one channel
    set spines {}
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach net $tracks($c) {
            lappend seen($net) $c
            if {[llength $seen($net)] == 2} {lappend spines $net}
        }
    }
    set xspine [expr {$width + 3.0}]
    foreach net $spines {
        set spinex($net) $xspine
        set xspine [expr {$xspine + 0.8}]
    }
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach net $tracks($c) {
            set yt $bias(track,$c,$net)
            set xs $bias(xs,$c,$net)
            if {[info exists spinex($net)]} {lappend xs $spinex($net)}
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.19, $x1 + 1.0)}]
            core_rect metal3 $x1 [expr {$yt - 0.19}] $x2 [expr {$yt + 0.19}]
            if {[info exists spinex($net)]} {bias_via via3 $spinex($net) $yt}
        }
    }
    foreach net $spines {
        set ys [lmap c $seen($net) {set bias(track,$c,$net)}]
        core_rect metal4 [expr {$spinex($net) - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
            [expr {$spinex($net) + 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
    }

    # labels
    foreach net {EP EN GNB GPB IB1 IB2 IBC IU VDD VSS GNREP GPREP VBDRV VBGATE ENREF VMREF EPREF DNR DPR SENX SENY} {
        set c [lindex $seen($net) 0]
        if {[info exists spinex($net)]} {
            bias_label $net metal4 $spinex($net) $bias(track,$c,$net)
        } else {
            bias_label $net metal3 [lindex $bias(xs,$c,$net) 0] $bias(track,$c,$net)
        }
    }

    # straps of two nets that come too close
    foreach one $bias(straps) {
        lassign $one c1 l1 n1 x1 ya1 yb1
        foreach two $bias(straps) {
            lassign $two c2 l2 n2 x2 ya2 yb2
            if {$c1 == $c2 && $l1 eq $l2 && $n1 ne $n2 && abs($x1 - $x2) < 0.6 && $ya1 < $yb2 + 0.5 && $ya2 < $yb1 + 0.5} {
                puts "bias_gen: straps of $n1 and $n2 meet in channel $c1 at x $x1"
            }
        }
    }
    puts "bias_gen: [llength $spines] spines"
}

# both cells, each into its own file

foreach cell {gain_core bias_gen} {
    load $cell -silent
    draw_$cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    puts [format "%s: %.2f x %.2f um, %.0f um2" $cell $width $height [expr {$width * $height}]]
    gds write [file join $out $cell.gds]
}
quit -noprompt
