proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.15
}

proc mcon {x y} {
    square locali $x $y 0.085
    square metal1 $x $y 0.145
    square mcon $x $y 0.085
}

proc port_label {net layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
    port make
}

# one kit device drawn into a cell of its own
proc device {cell kind parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    set x [grid $x]
    set y [grid $y]
    if {$orientation == 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
}

proc ota_via2 {x y} {
    square m2 $x $y 0.19
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc ota_via3 {x y} {
    square m3 $x $y 0.2
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

proc ota_bus {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc ota_jog {x y1 y2} {
    rect m2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# bus to a channel trunk
proc ota_trunk_bus {net y x_end} {
    global ota_trunk ota_reach
    set x [dict get $ota_trunk $net]
    ota_bus $y $x $x_end
    ota_via2 $x $y
    lappend ota_reach($net) $y
}

# port bus from the left edge
proc ota_port_bus {net y x_end} {
    ota_bus $y 0.2 $x_end
    box 0.000um [format %.3fum [expr {$y - 0.2}]] 0.400um [format %.3fum [expr {$y + 0.2}]]
    label $net c metal2
}

proc ota_tap {kind net x1 x2 y} {
    global ota_trunk ota_reach
    rect ${kind}subdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
    rect ${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]

    set x [dict get $ota_trunk $net]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    via1 [expr {$x + 0.6}] $y
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.6}] [expr {$y + 0.19}]
    ota_via2 $x $y
    lappend ota_reach($net) $y
}

# strip and finger offsets
proc ota_strip {nf l k} {
    expr {($k - $nf / 2.0) * ($l + 0.29)}
}

proc ota_finger {nf l k} {
    expr {($k + 0.5 - $nf / 2.0) * ($l + 0.29)}
}

# gate contact bar on the top (1) or bottom (-1) side; returns the via height
proc ota_gate_bar {x y w l nf first last side pad} {
    set x1 [expr {$x + [ota_finger $nf $l $first] - ($l - 0.04) / 2.0}]
    set x2 [expr {$x + [ota_finger $nf $l $last] + ($l - 0.04) / 2.0}]
    set inner [expr {$y + $side * ($w / 2.0 + $pad)}]
    set outer [expr {$inner + $side * 0.32}]
    rect m1 $x1 $inner $x2 $outer
    expr {$inner + $side * 0.16}
}

# dummy tied off in metal1
proc ota_dummy_sheet {x y w l nf pad reach} {
    set x1 [expr {$x + [ota_strip $nf $l 0] - 0.115}]
    set x2 [expr {$x + [ota_strip $nf $l $nf] + 0.115}]
    set top [expr {$y + $w / 2.0 + $pad + 0.23}]
    set bottom [expr {min($y - $w / 2.0 - $pad - 0.23, $reach)}]
    rect m1 $x1 $bottom $x2 [expr {max($top, $reach)}]
}

# a device between two one-finger dummies of its size, from a left edge; gives its centre and right edge
proc ota_flanked {cell y left w l nf pad reach} {
    set half [expr {[ota_strip $nf $l $nf] + 0.145}]
    set dummy_half [expr {[ota_strip 1 $l 1] + 0.145}]
    set x_left [expr {$left + $dummy_half}]
    set x [expr {$x_left + $dummy_half + 0.7 + $half}]
    set x_right [expr {$x + $half + 0.7 + $dummy_half}]
    place ${cell}_dummy $x_left $y
    place $cell $x $y
    place ${cell}_dummy $x_right $y
    foreach dummy [list $x_left $x_right] {
        ota_dummy_sheet $dummy $y $w $l 1 $pad $reach
    }
    return [list $x [expr {$x_right + $dummy_half}]]
}

proc draw_ota {} {
    global ota_trunk ota_reach

    # sizes
    set pair_w 20
    set pair_l 2
    set tail_w 2
    set tail_l 2
    set tail_units 7
    set source_w 6
    set source_l 2
    set source_stacks 10
    set source_columns 5
    set source_pitch 5.4
    set row_pitch 9.0
    set cascode_w 10
    set cascode_l 0.5
    set sink_w 0.8
    set sink_l 4
    set drive_w 10
    set drive_l 0.5
    set load_w 6
    set load_l 2
    set load_units 5
    set level_l 99
    set zero_l 36
    set cap_side 29
    set cap_units 8

    # gate contacts of the generator, beyond the channel edge
    set npad 0.16
    set ppad 0.205

    # unit cells
    set nfet nfet_01v8
    set pfet pfet_01v8
    device ota_pair $nfet [list w $pair_w l $pair_l nf 4 guard 0]
    device ota_pair_dummy $nfet [list w $pair_w l $pair_l nf 1 guard 0]
    device ota_tail $nfet [list w $tail_w l $tail_l nf $tail_units guard 0]
    device ota_sink $nfet [list w $sink_w l $sink_l nf 2 guard 0]
    device ota_sink_dummy $nfet [list w $sink_w l $sink_l nf 1 guard 0]
    device ota_stage $nfet [list w $drive_w l $drive_l nf 3 guard 0]
    device ota_stack $pfet [list w $source_w l $source_l nf 2 guard 0]
    device ota_load $pfet [list w $load_w l $load_l nf $load_units guard 0]
    device ota_cascode pfet_01v8_lvt [list w $cascode_w l $cascode_l nf 1 guard 0]
    device ota_level res_high_po_0p35 [list w 0.35 l [expr {$level_l / 2.0}] guard 0]
    device ota_zero res_high_po_0p69 [list w 0.69 l $zero_l guard 0]
    device ota_cc cap_mim_m3_1 [list w $cap_side l $cap_side]

    load ota -silent
    box 0 0 0 0

    # channel of metal3 trunks on the left
    set ota_trunk {}
    array unset ota_reach
    set i 0
    foreach net {vss vdd pbias folda foldb tail out first mirr} {
        dict set ota_trunk $net [expr {1.0 + 1.2 * $i}]
        incr i
    }
    set x0 13.5

    # rows, bottom up
    set tap_a 1.0
    set row_s 5.2
    set tap_b [expr {$row_s + 3.0}]
    set row_p [expr {$row_s + 17.5}]
    set tap_c [expr {$row_p + 13.5}]
    set ntap0 [expr {$row_p + 16.0}]
    set row_c [expr {$ntap0 + 6.5}]
    set ntap1 [expr {$row_c + 6.5}]
    set source_rows [expr {2 * $source_stacks / $source_columns}]

    # tail and load mirror row
    set x_tail [expr {$x0 + [ota_strip $tail_units $tail_l $tail_units] + 0.145}]
    place ota_tail $x_tail $row_s
    set y [ota_gate_bar $x_tail $row_s $tail_w $tail_l $tail_units 0 [expr {$tail_units - 1}] 1 $npad]
    for {set k 0} {$k < $tail_units} {incr k} {
        via1 [expr {$x_tail + [ota_finger $tail_units $tail_l $k]}] $y
    }
    ota_port_bus nbias $y [expr {$x_tail + [ota_finger $tail_units $tail_l [expr {$tail_units - 1}]]}]
    for {set k 0} {$k <= $tail_units} {incr k} {
        set x [expr {$x_tail + [ota_strip $tail_units $tail_l $k]}]
        if {$k % 2} {
            via1 $x [expr {$row_s + 0.4}]
        } else {
            via1 $x [expr {$row_s - 0.4}]
        }
    }
    set last_odd [expr {$tail_units - ($tail_units + 1) % 2}]
    set last_even [expr {$tail_units - $tail_units % 2}]
    ota_trunk_bus tail [expr {$row_s + 0.4}] [expr {$x_tail + [ota_strip $tail_units $tail_l $last_odd]}]
    ota_trunk_bus vss [expr {$row_s - 0.4}] [expr {$x_tail + [ota_strip $tail_units $tail_l $last_even]}]

    set left [expr {$x_tail + [ota_strip $tail_units $tail_l $tail_units] + 0.145 + 1.5}]
    lassign [ota_flanked ota_sink $row_s $left $sink_w $sink_l 2 $npad [expr {$tap_a - 0.2}]] x_sink nmos_end
    set y [ota_gate_bar $x_sink $row_s $sink_w $sink_l 2 0 1 1 $npad]
    via1 $x_sink $y
    ota_jog $x_sink $y [expr {$row_s + 2.2}]
    ota_trunk_bus mirr [expr {$row_s + 2.2}] $x_sink
    foreach k {0 1} net {first vss} level {-1.5 -2.3} {
        set x [expr {$x_sink + [ota_strip 2 $sink_l $k]}]
        via1 $x $row_s
        ota_jog $x $row_s [expr {$row_s + $level}]
        ota_trunk_bus $net [expr {$row_s + $level}] $x
    }
    set x_shifted [expr {$x_sink + [ota_strip 2 $sink_l 2]}]
    via1 $x_shifted $row_s

    # input pair row, ABBA with dummies
    lassign [ota_flanked ota_pair $row_p [expr {$x0 + 0.11}] $pair_w $pair_l 4 $npad [expr {$tap_b - 0.2}]] x_pair pair_end
    foreach k {0 3} {
        set y [ota_gate_bar $x_pair $row_p $pair_w $pair_l 4 $k $k 1 $npad]
        via1 [expr {$x_pair + [ota_finger 4 $pair_l $k]}] $y
    }
    ota_port_bus inn $y [expr {$x_pair + [ota_finger 4 $pair_l 3]}]
    foreach k {1 2} {
        set y [ota_gate_bar $x_pair $row_p $pair_w $pair_l 4 $k $k -1 $npad]
        via1 [expr {$x_pair + [ota_finger 4 $pair_l $k]}] $y
    }
    ota_port_bus inp $y [expr {$x_pair + [ota_finger 4 $pair_l 2]}]
    foreach k {0 1 2 3 4} level {8.0 3.0 6.7 3.0 8.0} {
        via1 [expr {$x_pair + [ota_strip 4 $pair_l $k]}] [expr {$row_p + $level}]
    }
    ota_trunk_bus folda [expr {$row_p + 8.0}] [expr {$x_pair + [ota_strip 4 $pair_l 4]}]
    ota_trunk_bus foldb [expr {$row_p + 6.7}] $x_pair
    ota_trunk_bus tail [expr {$row_p + 3.0}] [expr {$x_pair + [ota_strip 4 $pair_l 3]}]

    # output stage: drive finger then two cascode fingers on one diffusion
    set stage_half [expr {[ota_strip 3 $drive_l 3] + 0.145}]
    set x_stage [expr {$pair_end + 1.5 + $stage_half}]
    place ota_stage $x_stage $row_p
    set y [ota_gate_bar $x_stage $row_p $drive_w $drive_l 3 1 2 1 $npad]
    via1 [expr {$x_stage + [ota_strip 3 $drive_l 2]}] $y
    ota_port_bus ncas $y [expr {$x_stage + [ota_strip 3 $drive_l 2]}]
    set y [ota_gate_bar $x_stage $row_p $drive_w $drive_l 3 0 0 -1 $npad]
    set x [expr {$x_stage + [ota_finger 3 $drive_l 0]}]
    via1 $x $y
    ota_trunk_bus first $y $x
    via1 [expr {$x_stage + [ota_strip 3 $drive_l 0]}] [expr {$row_p - 3.0}]
    ota_trunk_bus vss [expr {$row_p - 3.0}] [expr {$x_stage + [ota_strip 3 $drive_l 0]}]
    foreach k {1 3} {
        via1 [expr {$x_stage + [ota_strip 3 $drive_l $k]}] [expr {$row_p - 1.0}]
    }
    ota_bus [expr {$row_p - 1.0}] [expr {$x_stage + [ota_strip 3 $drive_l 1]}] [expr {$x_stage + [ota_strip 3 $drive_l 3]}]
    via1 [expr {$x_stage + [ota_strip 3 $drive_l 2]}] [expr {$row_p + 1.0}]
    ota_trunk_bus out [expr {$row_p + 1.0}] [expr {$x_stage + [ota_strip 3 $drive_l 2]}]

    # substrate taps
    ota_tap p vss [expr {$x0 - 0.5}] $nmos_end $tap_a
    ota_tap p vss [expr {$x0 - 0.5}] [expr {$x_stage + $stage_half}] $tap_b
    ota_tap p vss [expr {$x0 - 0.5}] [expr {$x_stage + $stage_half}] $tap_c

    # cascodes and output load
    set x_casa [expr {$x0 + 1.0}]
    set x_casb [expr {$x0 + 3.0}]
    place ota_cascode $x_casa $row_c
    place ota_cascode $x_casb $row_c
    set y [expr {$row_c + $cascode_w / 2.0 + $ppad}]
    rect m1 [expr {$x_casa - 0.23}] $y [expr {$x_casb + 0.23}] [expr {$y + 0.32}]
    via1 [expr {($x_casa + $x_casb) / 2.0}] [expr {$y + 0.16}]
    ota_port_bus pcas [expr {$y + 0.16}] [expr {($x_casa + $x_casb) / 2.0}]
    set strip [ota_strip 1 $cascode_l 1]
    foreach x [list $x_casa $x_casb $x_casa $x_casb] side {-1 -1 1 1} net {folda foldb mirr first} level {3.6 2.4 1.2 0.0} {
        set x [expr {$x + $side * $strip}]
        via1 $x [expr {$row_c + $level}]
        ota_trunk_bus $net [expr {$row_c + $level}] $x
    }

    set load_half [expr {[ota_strip $load_units $load_l $load_units] + 0.145}]
    set x_load [expr {$x_casb + 0.54 + 3.0 + $load_half}]
    place ota_load $x_load $row_c
    set y [ota_gate_bar $x_load $row_c $load_w $load_l $load_units 0 [expr {$load_units - 1}] -1 $ppad]
    for {set k 0} {$k < $load_units} {incr k} {
        via1 [expr {$x_load + [ota_finger $load_units $load_l $k]}] $y
    }
    ota_trunk_bus pbias $y [expr {$x_load + [ota_finger $load_units $load_l [expr {$load_units - 1}]]}]
    set last_vdd 0
    set last_out 0
    for {set k 0} {$k <= $load_units} {incr k} {
        set x [expr {$x_load + [ota_strip $load_units $load_l $k]}]
        if {$k % 2} {
            via1 $x [expr {$row_c - 2.4}]
            set last_out $x
        } else {
            via1 $x [expr {$row_c - 1.2}]
            set last_vdd $x
        }
    }
    ota_trunk_bus vdd [expr {$row_c - 1.2}] $last_vdd
    ota_trunk_bus out [expr {$row_c - 2.4}] $last_out

    # folding sources in ABAB rows, the middle rows starting with B so both sides share a
    # centroid; source_columns must divide twice source_stacks
    set stack_half [expr {[ota_strip 2 $source_l 2]}]
    for {set r 0} {$r < $source_rows} {incr r} {
        set y_row [expr {$ntap1 + $row_pitch / 2.0 + $row_pitch * $r}]
        set flip [expr {($r % 4 == 1 || $r % 4 == 2) ? 1 : 0}]
        set x_first [expr {$x0 + 2.6}]
        set x_last [expr {$x_first + $source_pitch * ($source_columns + 1)}]
        foreach x [list $x_first $x_last] {
            place ota_stack $x $y_row
            ota_dummy_sheet $x $y_row $source_w $source_l 2 $ppad $y_row
            via1 $x [expr {$y_row + 1.6}]
        }
        set a_end 0
        set b_end 0
        for {set c 0} {$c < $source_columns} {incr c} {
            set x [expr {$x_first + $source_pitch * ($c + 1)}]
            place ota_stack $x $y_row
            via1 [expr {$x - $stack_half}] [expr {$y_row + 1.6}]
            if {($c + $flip) % 2 == 0} {
                via1 [expr {$x + $stack_half}] $y_row
                set a_end [expr {$x + $stack_half}]
            } else {
                via1 [expr {$x + $stack_half}] [expr {$y_row - 1.6}]
                set b_end [expr {$x + $stack_half}]
            }
        }
        set y [ota_gate_bar [expr {$x_first + $source_pitch}] $y_row $source_w $source_l 2 0 1 1 $ppad]
        set x_bar_end [expr {$x_first + $source_pitch * $source_columns + [ota_finger 2 $source_l 1] + ($source_l - 0.04) / 2.0}]
        rect m1 [expr {$x_first + $source_pitch}] [expr {$y - 0.16}] $x_bar_end [expr {$y + 0.16}]
        for {set c 0} {$c < $source_columns} {incr c} {
            via1 [expr {$x_first + $source_pitch * ($c + 1)}] $y
        }
        ota_trunk_bus pbias $y [expr {$x_first + $source_pitch * $source_columns}]
        ota_trunk_bus vdd [expr {$y_row + 1.6}] $x_last
        ota_trunk_bus folda $y_row $a_end
        ota_trunk_bus foldb [expr {$y_row - 1.6}] $b_end
    }

    # n-well and its taps
    set pmos_end [expr {$x0 + 2.6 + $source_pitch * ($source_columns + 1) + 2.4}]
    for {set r 0} {$r <= $source_rows + 1} {incr r} {
        if {$r == 0} {
            set y $ntap0
        } else {
            set y [expr {$ntap1 + $row_pitch * ($r - 1)}]
        }
        ota_tap n vdd [expr {$x0 - 0.5}] $pmos_end $y
        set nwell_top [expr {$y + 0.8}]
    }
    rect nwell [expr {$x0 - 1.3}] [expr {$ntap0 - 0.8}] [expr {$pmos_end + 0.8}] $nwell_top

    # compensation capacitor, two columns, top plates joined in metal4 from above
    set cap_pitch [expr {$cap_side + 3.0}]
    set cap_m3_half [expr {$cap_side / 2.0 + 0.93}]
    set cap_rows [expr {($cap_units + 1) / 2}]
    set sheet_left [expr {max($nmos_end, $pmos_end + 0.8) + 1.0}]
    set cap_x0 [expr {$sheet_left + 0.9 + $cap_m3_half}]
    set cap_y0 [expr {2.4 + $cap_m3_half}]
    set sheet_right [expr {$cap_x0 + $cap_pitch + $cap_m3_half}]
    set sheet_top [expr {$cap_y0 + ($cap_rows - 1) * $cap_pitch + $cap_m3_half + 1.2}]
    set comb [expr {$sheet_top - 0.6}]
    rect m3 $sheet_left [expr {$cap_y0 - $cap_m3_half - 1.2}] $sheet_right $sheet_top
    for {set k 0} {$k < $cap_units} {incr k} {
        set x [expr {$cap_x0 + ($k % 2) * $cap_pitch}]
        set y [expr {$cap_y0 + ($k / 2) * $cap_pitch}]
        place ota_cc $x $y
        rect m4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$comb + 0.5}]
    }

    # bottom plates to the substrate tap above the input pair
    set x [expr {$sheet_left + 0.5}]
    rect m1 [expr {$x_stage + $stage_half}] [expr {$tap_c - 0.2}] [expr {$x - 0.3}] [expr {$tap_c + 0.2}]
    via1 [expr {$x - 0.5}] $tap_c
    rect m2 [expr {$x - 0.5}] [expr {$tap_c - 0.19}] $x [expr {$tap_c + 0.19}]
    ota_via2 $x $tap_c

    # resistors under the bottom tap. The kit's model gives each device a head resistance
    # and 0.25 um of extra length, so the zero resistor stays whole and the level shift is
    # folded once (1 % high) to keep its shifted end next to the load mirror.
    set y_level [expr {$tap_a - 2.0}]
    set y_level_return [expr {$tap_a - 4.0}]
    set y_zero [expr {$tap_a - 6.0}]
    set level_reach [expr {$level_l / 4.0 + 1.0}]
    set x_level_end [expr {$nmos_end + 2.75}]
    set x_level [expr {$x_level_end - $level_reach}]
    place ota_level $x_level $y_level 90
    place ota_level $x_level $y_level_return 90
    set x [expr {$x_level - $level_reach}]
    rect m1 [expr {$x - 0.5}] [expr {$y_level_return - 0.125}] [expr {$x + 0.5}] [expr {$y_level + 0.125}]
    set x [expr {$x_level_end - 0.6}]
    via1 $x $y_level
    ota_jog $x_shifted $row_s $y_level
    ota_bus $y_level $x_shifted $x
    set x [expr {$x_level_end + 0.6}]
    via1 $x $y_level_return
    ota_jog $x $y_level_return [expr {$row_s + 2.2}]
    ota_bus [expr {$row_s + 2.2}] $x_sink $x

    set zero_reach [expr {$zero_l / 2.0 + 1.0}]
    set x_zero [expr {$x_level_end - 0.5 - $zero_reach}]
    place ota_zero $x_zero $y_zero 90
    set x [expr {$x_zero - $zero_reach}]
    via1 $x $y_zero
    ota_trunk_bus first $y_zero $x
    set x [expr {$x_zero + $zero_reach}]
    set x_comp [expr {$cap_x0 - $cap_side / 2.0 + 1.5}]
    via1 $x $y_zero
    ota_bus $y_zero $x $x_comp
    ota_via2 $x_comp $y_zero
    ota_via3 $x_comp $y_zero
    rect m3 [expr {$x_comp - 0.25}] [expr {$y_zero - 0.25}] [expr {$x_comp + 0.25}] [expr {$y_zero + 0.25}]
    rect m4 [expr {$x_comp - 0.5}] [expr {$y_zero - 0.5}] [expr {$x_comp + 0.5}] $cap_y0
    rect m4 $cap_x0 [expr {$comb - 0.5}] [expr {$cap_x0 + $cap_pitch + 0.5}] [expr {$comb + 0.5}]

    # trunks and port labels
    dict for {net x} $ota_trunk {
        set low [tcl::mathfunc::min {*}$ota_reach($net)]
        set high [tcl::mathfunc::max {*}$ota_reach($net)]
        rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
        if {$net in {vss vdd pbias out}} {
            box [format %.3fum [expr {$x - 0.2}]] [format %.3fum [expr {$high - 0.2}]] \
                [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$high + 0.2}]]
            label $net c metal3
        }
    }

    gds write build/gds/ota.gds
}

proc integrator_pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc integrator_via {kind x y} {
    switch $kind {
        via1 {
            integrator_pad m1 $x $y 0.26 0.36
            integrator_pad m2 $x $y 0.26 0.36
            integrator_pad via1 $x $y 0.26 0.26
        }
        via2 {
            integrator_pad m2 $x $y 0.38 0.38
            integrator_pad m3 $x $y 0.38 0.38
            integrator_pad via2 $x $y 0.28 0.28
        }
        via3 {
            integrator_pad m3 $x $y 0.42 0.42
            integrator_pad m4 $x $y 0.42 0.42
            integrator_pad via3 $x $y 0.32 0.32
        }
    }
}

# gate strips on first metal up to a third metal line
proc integrator_gate_stack {x y} {
    integrator_via via1 $x $y
    integrator_via via2 $x $y
}

# second metal bar up to a fourth metal trunk; the lone third metal pad is grown to its minimum area
proc integrator_trunk_stack {x y} {
    integrator_pad m3 $x $y 0.6 0.6
    integrator_via via2 $x $y
    integrator_via via3 $x $y
}

proc integrator_label {net layer x y} {
    integrator_pad $layer $x $y 0.2 0.2
    label $net c $layer
    port make
}

# mim unit placed by the centre of its plate, with the bottom plate contact on the given side;
# the generator centres the unit with that contact, which moves the plate 0.73 um off the origin
proc integrator_mim {cell x y side} {
    set offset 0.73
    switch $side {
        east {place $cell [expr {$x + $offset}] $y 0}
        north {place $cell $x [expr {$y + $offset}] 270}
        south {place $cell $x [expr {$y - $offset}] 90}
    }
}

# nf-finger lvt switch centred at x y; even stripes go to bar a, odd stripes to bar b
proc integrator_switch {x y fingers} {
    set stripes {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set stripe [expr {$x + ($i - $fingers / 2.0) * 0.64}]
        if {$i % 2 == 0} {
            integrator_via via1 $stripe [expr {$y + 0.5}]
        } else {
            integrator_via via1 $stripe [expr {$y - 0.5}]
        }
        lappend stripes $stripe
    }
    return $stripes
}

proc draw_integrator {} {
    set pitch 0.64
    set gate_pads {}

    # device cells
    foreach {cell fingers} {rstn 1 stsn 6 snsn 4 snin 4 srsn 6 stdn 6} {
        device integrator_$cell nfet_01v8_lvt \
            [list w 2 l 0.35 nf $fingers viagl 100]
    }
    foreach {cell fingers} {rstp 1 stsp 6 snsp 4 snip 4 srsp 6 stdp 6} {
        device integrator_$cell pfet_01v8_lvt \
            [list w 2 l 0.35 nf $fingers viagr 100]
    }
    set logic {
        resetb        0.15 1    2
        delay         1    0.42 0.42
        nand_reset    0.15 0.84 0.84
        nand_late     0.15 0.84 0.84
        resetd        0.15 1    2
        integrateb    0.15 1    2
        nor_integrate 0.15 0.42 0.84
        nor_reset     0.15 0.42 0.84
        dumpb         0.15 1    2
    }
    foreach {column length nwidth pwidth} $logic {
        device integrator_${column}_n nfet_01v8 \
            [list w $nwidth l $length nf 1 viagb 100]
        device integrator_${column}_p pfet_01v8 \
            [list w $pwidth l $length nf 1 viagt 100]
    }
    device integrator_cint cap_mim_m3_1 {w 25 l 25}
    device integrator_cload cap_mim_m3_1 {w 23.33 l 23.33}

    load integrator -silent
    box values 0 0 0 0

    # floor plan
    # neighbouring guard rings are kept 0.5 um apart: where two rings overlap, their tap contacts
    # merge into shapes that break the contact rules
    set rail_vss 0.0
    set rail_vdd 14.4
    set transfer 16.4
    set row_pitch 4.2
    set bottom_row [expr {$rail_vdd + 5.0}]
    for {set r 0} {$r < 6} {incr r} {
        set row($r) [expr {$bottom_row + (5 - $r) * $row_pitch}]
    }
    set x_vss -5.9
    set x_out -7.4
    set sum_edge -8.5
    set x_sum [expr {$sum_edge - 0.4}]
    set well_left 6.0
    set x_vcm 11.9
    set x_in 13.2
    set x_sense 14.6
    set vcm_edge 15.8
    set x_vcm_plate [expr {$vcm_edge + 0.4}]
    foreach {net k} {resetd 0 integrate 1 dump 2 dumpb 3 integrateb 4 resetdb 5} {
        set line($net) [expr {1.0 + 0.8 * $k}]
    }

    # switch rows, nmos left and pmos right of the gate lines
    set rows {
        0 rstn rstp 1 out   sum resetd    resetdb
        1 stsn stsp 6 in    sum integrate integrateb
        2 snsn snsp 4 sense sum dump      dumpb
        3 snin snip 4 sense in  dumpb     dump
        4 srsn srsp 6 in    out resetd    resetdb
        5 stdn stdp 6 vcm   in  dump      dumpb
    }
    set target(out) [list $x_out trunk]
    set target(sum) [list $x_sum via2]
    set target(in) [list $x_in via2]
    set target(sense) [list $x_sense trunk]
    set target(vcm) [list $x_vcm_plate via2]
    foreach {r ncell pcell fingers net_a net_b ngate pgate} $rows {
        set y $row($r)
        set half [expr {0.32 * $fingers + 0.57}]
        set nx [expr {-$half}]
        set px [expr {$well_left + $half}]
        place integrator_$ncell $nx $y
        place integrator_$pcell $px $y
        set nstripes [integrator_switch $nx $y $fingers]
        set pstripes [integrator_switch $px $y $fingers]

        # source and drain bars
        foreach net [list $net_a $net_b] offset {0.5 -0.5} first {0 1} {
            set left [lindex $nstripes $first]
            set right [lindex $pstripes end]
            if {($fingers % 2 == 0) != ($first == 0)} {
                set right [lindex $pstripes end-1]
            }
            lassign $target($net) tx kind
            set left [expr {min($left, $tx)}]
            set right [expr {max($right, $tx)}]
            set by [expr {$y + $offset}]
            rect m2 [expr {$left - 0.2}] [expr {$by - 0.18}] \
                [expr {$right + 0.2}] [expr {$by + 0.18}]
            if {$kind eq "trunk"} {
                integrator_trunk_stack $tx $by
            } else {
                integrator_via via2 $tx $by
            }
            if {$net eq "vcm"} {
                integrator_via via1 $x_vcm $by
            }
        }

        # gate strips
        set first_gate [expr {$nx + (0.5 - $fingers / 2.0) * $pitch}]
        set gy [expr {$y + 1.275}]
        rect m1 [expr {$first_gate - 0.155}] [expr {$gy - 0.115}] \
            [expr {$line($ngate) + 0.1}] [expr {$gy + 0.115}]
        integrator_gate_stack $line($ngate) $gy
        lappend gate_pads $ngate $gy
        set last_gate [expr {$px + ($fingers / 2.0 - 0.5) * $pitch}]
        set gy [expr {$y - 1.32}]
        rect m1 [expr {$line($pgate) - 0.1}] [expr {$gy - 0.115}] \
            [expr {$last_gate + 0.155}] [expr {$gy + 0.115}]
        integrator_gate_stack $line($pgate) $gy
        lappend gate_pads $pgate $gy

        # the unused gate contacts are too small alone, so they are joined into strips
        rect m1 [expr {$first_gate - 0.2}] [expr {$y - 1.39}] \
            [expr {$nx - $first_gate + $nx + 0.2}] [expr {$y - 1.16}]
        rect m1 [expr {$px - $last_gate + $px - 0.2}] [expr {$y + 1.205}] \
            [expr {$last_gate + 0.2}] [expr {$y + 1.435}]

        # ring ties
        rect m1 $x_vss [expr {$y - 0.15}] [expr {$nx - $half}] [expr {$y + 0.15}]
        rect m1 [expr {$px + $half}] [expr {$y - 0.15}] $x_vcm [expr {$y + 0.15}]
    }

    # gate lines
    foreach net [array names line] {
        set top $transfer
        foreach {pad_net gy} $gate_pads {
            if {$pad_net eq $net} {set top [expr {max($top, $gy)}]}
        }
        rect m3 [expr {$line($net) - 0.15}] [expr {$transfer - 0.2}] \
            [expr {$line($net) + 0.15}] [expr {$top + 0.2}]
    }

    # switch wells and rails
    rect nwell [expr {$well_left - 0.265}] [expr {$row(5) - 2.095}] \
        [expr {$well_left + 2 * 2.49 + 0.265}] [expr {$row(0) + 2.095}]
    rect m1 [expr {$x_vss - 0.2}] [expr {$rail_vss - 0.2}] \
        [expr {$x_vss + 0.2}] [expr {$row(0) + 1.0}]
    rect m1 [expr {$x_vcm - 0.2}] [expr {$row(5) - 1.0}] \
        [expr {$x_vcm + 0.2}] [expr {$row(0) + 1.0}]
    rect m3 [expr {$x_in - 0.25}] [expr {$row(5) - 0.9}] \
        [expr {$x_in + 0.25}] [expr {$row(1) + 0.9}]
    rect m4 [expr {$x_out - 0.4}] [expr {$row(4) - 0.9}] \
        [expr {$x_out + 0.4}] [expr {$row(0) + 0.9}]
    rect m4 [expr {$x_sense - 0.4}] [expr {$row(3) + 0.1}] \
        [expr {$x_sense + 0.4}] [expr {$row(2) + 0.9}]

    # logic columns, pmos over nmos with the channel between
    set x [expr {$x_vss + 0.9}]
    set logic_left $x
    foreach {column length nwidth pwidth} $logic {
        set half [expr {$length / 2.0 + 0.715}]
        set cx [expr {$x + $half}]
        set center($column) $cx
        set stripe($column) [expr {$length / 2.0 + 0.145}]
        set ny($column) [expr {$rail_vss + $nwidth / 2.0 + 0.785}]
        set py($column) [expr {$rail_vdd - $pwidth / 2.0 - 0.83}]
        place integrator_${column}_n $cx $ny($column)
        place integrator_${column}_p $cx $py($column)
        set npad [expr {$ny($column) + $nwidth / 2.0 + 0.275}]
        set ppad [expr {$py($column) - $pwidth / 2.0 - 0.32}]
        rect m1 [expr {$cx - 0.115}] $npad [expr {$cx + 0.115}] $ppad
        integrator_pad m1 $cx [expr {$ny($column) - $nwidth / 2.0 - 0.275}] 0.4 0.23
        integrator_pad m1 $cx [expr {$py($column) + $pwidth / 2.0 + 0.32}] 0.4 0.23
        set x [expr {$x + 2 * $half + 0.5}]
    }
    set logic_right [expr {$x - 0.5}]
    rect nwell [expr {$logic_left - 0.265}] [expr {$rail_vdd - 3.66 - 0.265}] \
        [expr {$logic_right + 0.265}] [expr {$rail_vdd + 0.265}]
    rect m1 [expr {$x_vss - 0.2}] [expr {$rail_vss - 0.2}] \
        [expr {$logic_right + 0.1}] [expr {$rail_vss + 0.2}]
    rect m1 [expr {$logic_left - 0.2}] [expr {$rail_vdd - 0.2}] \
        [expr {$logic_right + 0.1}] [expr {$rail_vdd + 0.2}]

    # sources to the rails: column, side, device
    foreach {column side device} {
        resetb 1 n           resetb 1 p
        delay 1 n            delay 1 p
        nand_reset 1 p
        nand_late 1 n        nand_late -1 p
        resetd 1 n           resetd 1 p
        integrateb 1 n       integrateb 1 p
        nor_integrate 1 n    nor_integrate -1 p
        nor_reset -1 n
        dumpb 1 n            dumpb 1 p
    } {
        set sx [expr {$center($column) + $side * $stripe($column)}]
        if {$device eq "n"} {
            set sy $ny($column)
            set rail $rail_vss
        } else {
            set sy $py($column)
            set rail $rail_vdd
        }
        integrator_via via1 $sx $sy
        rect m2 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] $rail
        integrator_via via1 $sx $rail
    }

    # series stacks
    foreach {left right device} {nand_reset nand_late n nor_integrate nor_reset p} {
        set x1 [expr {$center($left) + $stripe($left)}]
        set x2 [expr {$center($right) - $stripe($right)}]
        set sy [expr {$device eq "n" ? $ny($left) : $py($left)}]
        integrator_via via1 $x1 $sy
        integrator_via via1 $x2 $sy
        rect m2 $x1 [expr {$sy - 0.18}] $x2 [expr {$sy + 0.18}]
    }

    # channel tracks
    foreach {net t} {
        reset 0 integrate 1 resetb 2 resetlate 3 resetdb 4 resetd 5 integrateb 6 dump 7 dumpb 8
    } {
        set track($net) [expr {$rail_vss + 3.2 + 0.8 * $t}]
        set reach($net) {}
    }

    # outputs into the channel: column, side, devices
    foreach {column side devices net} {
        resetb -1 {n p} resetb
        delay -1 {n p} resetlate
        nand_reset -1 {n p} resetdb
        nand_late 1 {p} resetdb
        resetd -1 {n p} resetd
        integrateb -1 {n p} integrateb
        nor_integrate -1 {n} dump
        nor_reset 1 {n p} dump
        dumpb -1 {n p} dumpb
    } {
        set dx [expr {$center($column) + $side * $stripe($column)}]
        set low $track($net)
        set high $track($net)
        foreach device $devices {
            set dy [expr {$device eq "n" ? $ny($column) : $py($column)}]
            integrator_via via1 $dx $dy
            set low [expr {min($low, $dy)}]
            set high [expr {max($high, $dy)}]
        }
        rect m2 [expr {$dx - 0.13}] $low [expr {$dx + 0.13}] $high
        integrator_via via2 $dx $track($net)
        lappend reach($net) $dx
    }

    # gate inputs from the channel: column, side of the stack, net
    foreach {column side net} {
        resetb 1 reset
        delay 1 resetb
        nand_reset 1 reset
        nand_late -1 resetlate
        resetd 1 resetdb
        integrateb 1 integrate
        nor_integrate 1 integrate
        nor_reset -1 reset
        dumpb 1 dump
    } {
        set offset [expr {max(0.62, $stripe($column))}]
        set gx [expr {$center($column) + $side * $offset}]
        set gy $track($net)
        rect m1 $center($column) [expr {$gy - 0.115}] $gx [expr {$gy + 0.115}]
        integrator_gate_stack $gx $gy
        lappend reach($net) $gx
    }

    # escapes to the gate lines over the pmos row
    foreach net {resetd integrate dump dumpb integrateb resetdb} {
        set ex $line($net)
        integrator_via via3 $ex $track($net)
        integrator_via via3 $ex $transfer
        rect m4 [expr {$ex - 0.15}] $track($net) [expr {$ex + 0.15}] $transfer
        lappend reach($net) $ex
    }
    lappend reach(reset) [expr {$x_vss - 0.7}]
    lappend reach(integrate) [expr {$x_vss - 0.7}]
    foreach net [array names track] {
        set left [tcl::mathfunc::min {*}$reach($net)]
        set right [tcl::mathfunc::max {*}$reach($net)]
        if {$right - $left < 1.0} {set right [expr {$left + 1.0}]}
        rect m3 [expr {$left - 0.25}] [expr {$track($net) - 0.22}] \
            [expr {$right + 0.25}] [expr {$track($net) + 0.22}]
    }

    # integration capacitor, four units with the bottom contacts outward
    set cint_right [expr {$sum_edge - 1.0 - 12.5}]
    set cint_top $row(2)
    set cint_pitch 26.4
    set cint_left [expr {$cint_right - $cint_pitch}]
    set cint_bottom [expr {$cint_top - $cint_pitch}]
    foreach cx [list $cint_left $cint_right] {
        integrator_mim integrator_cint $cx $cint_top north
        integrator_mim integrator_cint $cx $cint_bottom south
    }
    rect m3 [expr {$cint_left - 12.7}] [expr {$cint_bottom - 14.16}] \
        $sum_edge [expr {$cint_top + 14.16}]

    # integration capacitor top plates
    foreach cx [list $cint_left $cint_right] {
        rect m4 [expr {$cx - 1.0}] [expr {$cint_bottom + 12.0}] \
            [expr {$cx + 1.0}] [expr {$cint_top - 12.0}]
    }
    foreach cy [list $cint_bottom $cint_top] {
        rect m4 [expr {$cint_left + 12.0}] [expr {$cy - 1.0}] \
            [expr {$cint_right - 12.0}] [expr {$cy + 1.0}]
    }
    rect m4 [expr {$cint_right + 12.0}] [expr {$cint_top - 0.5}] \
        [expr {$x_out + 0.4}] [expr {$cint_top + 0.5}]

    # sense load, nine units; the middle row has its bottom contacts on the far side
    set cload_side 23.33
    set cload_column [expr {$vcm_edge + 1.0 + $cload_side / 2.0}]
    set cload_x_pitch [expr {$cload_side + 2.6}]
    set cload_y_pitch [expr {$cload_side + 1.4}]
    set cload_middle [expr {($row(2) + $row(3)) / 2.0}]
    set cload_columns {}
    for {set i 0} {$i < 3} {incr i} {
        set cx [expr {$cload_column + $i * $cload_x_pitch}]
        lappend cload_columns $cx
        integrator_mim integrator_cload $cx [expr {$cload_middle + $cload_y_pitch}] north
        integrator_mim integrator_cload $cx $cload_middle east
        integrator_mim integrator_cload $cx [expr {$cload_middle - $cload_y_pitch}] south
    }
    set cload_half [expr {$cload_side / 2.0}]
    rect m3 $vcm_edge [expr {$cload_middle - $cload_y_pitch - $cload_half - 1.86}] \
        [expr {[lindex $cload_columns end] + $cload_half + 1.86}] \
        [expr {$cload_middle + $cload_y_pitch + $cload_half + 1.86}]

    # sense load top plates
    set inset [expr {$cload_half - 0.5}]
    foreach cx $cload_columns {
        rect m4 [expr {$cx - 1.0}] [expr {$cload_middle - $cload_y_pitch + $inset}] \
            [expr {$cx + 1.0}] [expr {$cload_middle + $cload_y_pitch - $inset}]
    }
    foreach cy [list [expr {$cload_middle - $cload_y_pitch}] [expr {$cload_middle + $cload_y_pitch}]] {
        rect m4 [expr {[lindex $cload_columns 0] + $inset}] [expr {$cy - 1.0}] \
            [expr {[lindex $cload_columns end] - $inset}] [expr {$cy + 1.0}]
    }
    rect m4 [expr {$x_sense - 0.4}] [expr {$cload_middle - 0.5}] \
        [expr {[lindex $cload_columns 0] - $inset}] [expr {$cload_middle + 0.5}]

    # ports
    integrator_label vdd metal1 [expr {$logic_left + 0.5}] $rail_vdd
    integrator_label vss metal1 $x_vss [expr {$rail_vss + 0.5}]
    integrator_label out metal4 $x_out $row(1)
    integrator_label sum metal3 [expr {$sum_edge - 0.5}] $row(1)
    integrator_label in metal3 $x_in $row(2)
    integrator_label vcm metal3 [expr {$vcm_edge + 0.5}] $row(1)
    integrator_label sense metal4 $x_sense [expr {$row(2) + 0.5}]
    integrator_label reset metal3 [expr {$x_vss - 0.7}] $track(reset)
    integrator_label integrate metal3 [expr {$x_vss - 0.7}] $track(integrate)

    gds write build/gds/integrator.gds
}

# one unit: three stacked devices a (vss end), b and c (drain end)
proc mirror_unit {x y role} {
    foreach k {0 1 2} {
        place mirror_unitfet $x [expr {$y + 2.26 * $k}]
    }
    rect locali [expr {$x + 10.06}] [expr {$y - 0.4}] [expr {$x + 10.8}] [expr {$y - 0.1}]
    via1 [expr {$x + 10.145}] $y
    via2 [expr {$x + 10.145}] $y

    if {$role eq "dummy"} {
        rect metal1 [expr {$x - 10.43}] [expr {$y - 0.655}] [expr {$x - 10.13}] [expr {$y + 5.255}]
        rect metal1 [expr {$x + 10.13}] [expr {$y - 0.655}] [expr {$x + 10.43}] [expr {$y + 5.255}]
        foreach k {0 1 2} {
            set strip [expr {$y + 2.26 * $k}]
            rect metal1 [expr {$x - 10.13}] [expr {$strip + 0.505}] [expr {$x + 10.13}] [expr {$strip + 0.735}]
        }
        return
    }

    # series links, drain stub and gate spine
    rect metal1 [expr {$x - 10.43}] [expr {$y - 0.655}] [expr {$x - 10.13}] [expr {$y + 2.605}]
    rect metal1 [expr {$x + 10.13}] [expr {$y + 1.605}] [expr {$x + 10.43}] [expr {$y + 4.865}]
    rect metal1 [expr {$x - 10.43}] [expr {$y + 3.865}] [expr {$x - 10.13}] [expr {$y + 8.06}]
    rect metal1 [expr {$x - 0.15}] [expr {$y + 0.505}] [expr {$x + 0.15}] [expr {$y + 8.06}]
    via1 $x [expr {$y + 7.9}]
    if {$role eq "input"} {
        via1 [expr {$x - 10.28}] [expr {$y + 6.3}]
    }
}

# one small device with its terminals taken to the track rows
# kind: ring half width, s/d metal inner and outer edge, s/d bottom, gate strip bottom
proc mirror_small {x y kind left right gate body} {
    upvar 1 tracks tracks
    array set shape {
        steern {0.975 0.205 0.435 -0.365 0.215}
        steerp {0.975 0.205 0.435 -0.39 0.235}
        invn {0.875 0.105 0.335 -0.365 0.215}
        invp {0.875 0.105 0.335 -0.6 0.445}
    }
    lassign $shape($kind) ring inner outer bottom strip
    place mirror_$kind $x $y

    rect metal1 [expr {$x - 0.145}] [expr {$y + $strip}] [expr {$x + 0.145}] [expr {$y + 1.86}]
    via1 $x [expr {$y + 1.7}]
    rect metal2 [expr {$x - 0.16}] [expr {$y + 1.54}] [expr {$x + 0.16}] [expr {$tracks($gate) + 0.2}]
    via2 $x $tracks($gate)

    set tie [expr {$x - $ring + 0.085}]
    mcon $tie $y
    via1 $tie $y
    rect metal2 [expr {$tie - 0.16}] [expr {$y - 0.16}] [expr {$tie + 0.16}] [expr {$tracks($body) + 0.2}]
    via2 $tie $tracks($body)

    foreach side {-1 1} net [list $left $right] {
        set edge1 [expr {$x + $side * $inner}]
        set edge2 [expr {$x + $side * $outer}]
        rect metal1 [expr {min($edge1, $edge2)}] [expr {$y - 1.86}] [expr {max($edge1, $edge2)}] [expr {$y + $bottom + 0.1}]
        set pin [expr {$x + $side * 0.4}]
        via1 $pin [expr {$y - 1.7}]
        rect metal2 [expr {$pin - 0.16}] [expr {$tracks($net) - 0.2}] [expr {$pin + 0.16}] [expr {$y - 1.54}]
        via2 $pin $tracks($net)
    }
}

proc draw_mirror {} {
    load mirror

    # device cells
    device mirror_unitfet nfet_01v8 {w 1 l 20 topc 1 botc 0}
    device mirror_cascode nfet_01v8_lvt {w 2 l 1 topc 1 botc 1}
    device mirror_steern nfet_01v8_lvt {w 0.42 l 0.35 topc 1 botc 0}
    device mirror_steerp pfet_01v8_lvt {w 0.42 l 0.35 topc 1 botc 0}
    device mirror_invn nfet_01v8 {w 0.42 l 0.15 topc 1 botc 0}
    device mirror_invp pfet_01v8 {w 0.84 l 0.15 topc 1 botc 0}
    load mirror

    # unit array
    # a 5 x 5 grid of units at the ring pitch: the output unit in the centre, the eight inputs
    # around it and a ring of dummy units, all in one orientation
    set pitch 21.43
    set row 9.2
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set x [expr {10.8 + $pitch * $j}]
            set y [expr {1.215 + $row * $i}]
            if {$i == 0 || $i == 4 || $j == 0 || $j == 4} {
                mirror_unit $x $y dummy
            } elseif {$i == 2 && $j == 2} {
                mirror_unit $x $y output
                set xo $x
                set yo $y
            } else {
                mirror_unit $x $y input
            }
        }
    }
    set span [expr {10.8 + $pitch * 4 + 10.8}]
    set top [expr {$row * 4 + 6.95}]

    # ground rails
    # each unit's source has its own via stack onto a metal3 rail, so that unit currents reach
    # ground through metal rather than through the local interconnect of the tap rings
    for {set i 0} {$i < 5} {incr i} {
        set y [expr {1.215 + $row * $i}]
        rect metal3 1.0 [expr {$y - 0.2}] [expr {$span - 0.4}] [expr {$y + 0.2}]
    }
    rect metal3 1.0 1.015 1.4 [expr {1.215 + $row * 4 + 0.2}]
    rect metal3 [expr {$span - 2.1}] 1.015 [expr {$span - 1.7}] [expr {$top + 0.65}]

    # substrate straps
    rect locali 0 0 0.17 $top
    rect mcon 0 0.3 0.17 [expr {$top - 0.3}]
    rect metal1 -0.03 0.24 0.2 [expr {$top - 0.24}]
    rect locali [expr {$span - 0.17}] 0 $span $top

    # cascode column
    set column [expr {$span + 4.5}]
    set first 14.0
    set step 3.57
    for {set k 0} {$k < 9} {incr k} {
        place mirror_cascode $column [expr {$first + $step * $k}]
    }
    set last [expr {$first + $step * 7}]
    set yc [expr {$first + $step * 8}]
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$first + $step * $k}]
        rect metal1 [expr {$column - 1.7}] [expr {$y - 0.4}] [expr {$column - 0.53}] [expr {$y + 0.4}]
        rect metal1 [expr {$column + 0.53}] [expr {$y - 0.4}] [expr {$column + 1.7}] [expr {$y + 0.4}]
    }
    rect metal1 [expr {$column - 1.7}] [expr {$first - 0.4}] [expr {$column - 1.4}] [expr {$last + 0.4}]
    rect metal1 [expr {$column + 1.4}] [expr {$first - 0.4}] [expr {$column + 1.7}] [expr {$last + 0.4}]
    rect metal1 [expr {$column - 0.15}] [expr {$first - 1.39}] [expr {$column + 0.15}] [expr {$yc + 1.39}]
    rect metal1 [expr {$column - 1.0}] [expr {$yc - 1.0}] [expr {$column - 0.53}] [expr {$yc + 1.0}]
    rect metal1 [expr {$column + 0.53}] [expr {$yc - 1.0}] [expr {$column + 1.0}] [expr {$yc + 1.0}]
    rect locali [expr {$span - 0.17}] [expr {$first - 1.87}] [expr {$column - 1.13}] [expr {$first - 1.7}]

    # channel tracks
    set start [expr {10.8 + $pitch - 10.6}]
    set riser [expr {$span + 1.6}]
    foreach i {1 2 3} {
        set y [expr {1.215 + $row * $i}]
        rect metal2 $start [expr {$y + 6.1}] [expr {$column + 1.75}] [expr {$y + 6.5}]
        rect metal2 $start [expr {$y + 7.7}] [expr {$column - 1.35}] [expr {$y + 8.1}]
        via1 [expr {$column + 1.55}] [expr {$y + 6.3}]
        via1 [expr {$column - 1.55}] [expr {$y + 7.9}]
    }
    rect metal2 $start [expr {$yo + 6.9}] [expr {$riser + 0.2}] [expr {$yo + 7.3}]

    # output drain
    # the via below is the only joint between the output unit and its cascode
    via1 [expr {$xo - 10.28}] [expr {$yo + 7.1}]
    via2 $riser [expr {$yo + 7.1}]
    rect metal3 [expr {$riser - 0.2}] [expr {$yo + 6.9}] [expr {$riser + 0.2}] [expr {$yc + 0.2}]
    via2 $riser $yc
    rect metal2 $riser [expr {$yc - 0.2}] [expr {$column - 0.85}] [expr {$yc + 0.2}]
    via1 [expr {$column - 0.85}] $yc

    # steering and inverters
    set ys 37.0
    set spacing 0.8
    set above {steer steer_b deintegrate vss vcm vdd}
    set below {cascode sum vcm steer_b steer vss vdd}
    foreach net $above k {0 1 2 3 4 5} {
        set tracks(up_$net) [expr {$ys + 2.4 + $spacing * $k}]
    }
    foreach net $below k {0 1 2 3 4 5 6} {
        set tracks($net) [expr {$ys - 2.4 - $spacing * $k}]
    }
    set drop [expr {$column + 2.4}]
    set sx [expr {$column + 5.5}]
    set smalls {
        steern cascode sum steer vss
        steern cascode vcm steer_b vss
        invn steer_b vss deintegrate vss
        invn steer vss steer_b vss
        steerp cascode sum steer_b vcm
        steerp cascode vcm steer vcm
        invp steer_b vdd deintegrate vdd
        invp steer vdd steer_b vdd
    }
    foreach {kind left right gate body} $smalls {
        mirror_small $sx $ys $kind $left $right up_$gate up_$body
        set sx [expr {$sx + 3.6}]
    }
    set sx [expr {$sx - 3.6}]

    # track rows and joiners between them
    set begin [expr {$column + 4.0}]
    set joint [expr {$sx + 2.0}]
    foreach net {steer steer_b vss vcm vdd} {
        set y1 $tracks($net)
        set y2 $tracks(up_$net)
        rect metal3 $begin [expr {$y2 - 0.2}] [expr {$joint + 0.2}] [expr {$y2 + 0.2}]
        rect metal3 $begin [expr {$y1 - 0.2}] [expr {$joint + 0.2}] [expr {$y1 + 0.2}]
        via2 $joint $y1
        via2 $joint $y2
        rect metal2 [expr {$joint - 0.2}] $y1 [expr {$joint + 0.2}] $y2
        set joint [expr {$joint + 0.8}]
    }
    set y $tracks(up_deintegrate)
    rect metal3 $begin [expr {$y - 0.2}] [expr {$sx + 1.5}] [expr {$y + 0.2}]
    set y $tracks(sum)
    rect metal3 $begin [expr {$y - 0.2}] [expr {$sx + 1.5}] [expr {$y + 0.2}]
    set y $tracks(cascode)
    rect metal3 [expr {$drop - 0.2}] [expr {$y - 0.2}] [expr {$sx + 1.5}] [expr {$y + 0.2}]

    # ground from the rails, over the top of the cascode column and the output riser
    set y $tracks(up_vss)
    set link [expr {$begin - 0.9}]
    rect metal3 [expr {$span - 2.1}] [expr {$top + 0.25}] [expr {$link + 0.4}] [expr {$top + 0.65}]
    rect metal3 $link [expr {$y - 0.2}] [expr {$link + 0.4}] [expr {$top + 0.65}]
    rect metal3 $link [expr {$y - 0.2}] $begin [expr {$y + 0.2}]

    # cascode node and local substrate
    via1 [expr {$column + 0.85}] $yc
    rect metal2 [expr {$column + 0.85}] [expr {$yc - 0.2}] [expr {$drop + 0.2}] [expr {$yc + 0.2}]
    rect metal2 [expr {$drop - 0.2}] $tracks(cascode) [expr {$drop + 0.2}] [expr {$yc + 0.2}]
    via2 $drop $tracks(cascode)
    rect locali [expr {$column + 1.13}] [expr {$ys - 0.75}] [expr {$column + 5.5 - 0.805}] [expr {$ys - 0.25}]

    # ports
    port_label vss metal3 1.0 2.0 1.4 3.0
    port_label iref metal1 [expr {$column - 1.7}] [expr {$first}] [expr {$column - 1.4}] [expr {$first + 0.5}]
    port_label ncas metal1 [expr {$column - 0.15}] [expr {$first - 1.39}] [expr {$column + 0.15}] [expr {$first - 1.0}]
    port_label sum metal3 $begin [expr {$tracks(sum) - 0.2}] [expr {$begin + 0.5}] [expr {$tracks(sum) + 0.2}]
    port_label vcm metal3 $begin [expr {$tracks(vcm) - 0.2}] [expr {$begin + 0.5}] [expr {$tracks(vcm) + 0.2}]
    port_label vdd metal3 $begin [expr {$tracks(vdd) - 0.2}] [expr {$begin + 0.5}] [expr {$tracks(vdd) + 0.2}]
    set y $tracks(up_deintegrate)
    port_label deintegrate metal3 $begin [expr {$y - 0.2}] [expr {$begin + 0.5}] [expr {$y + 0.2}]

    gds write build/gds/mirror.gds
}

# a via column from a pin down or up to its track
proc bias_drop {x y track} {
    via1 $x $y
    rect metal2 [expr {$x - 0.16}] [expr {min($y, $track) - 0.16}] [expr {$x + 0.16}] [expr {max($y, $track) + 0.16}]
    via2 $x $track
}

# one row of guarded devices with gate and body taken up and both diffusions
# taken down to their track bands
proc bias_row {x y devices kinds up down well} {
    upvar 1 tracks tracks reach reach
    set top 0
    foreach {name kind left right gate body} $devices {
        set top [expr {max($top, [lindex [dict get $kinds $kind] 4])}]
    }
    set first $x
    set previous ""
    foreach {name kind left right gate body} $devices {
        lassign [dict get $kinds $kind] device w l ring height inner outer bottom strip
        if {$previous ne "" && $previous ne $kind} {
            set x [expr {$x + 0.5}]
        }
        set previous $kind
        set x [expr {$x + $ring}]
        place bias_$kind $x $y

        set pin [expr {$y + $top + 0.55}]
        rect metal1 [expr {$x - 0.145}] [expr {$y + $strip}] [expr {$x + 0.145}] [expr {$pin + 0.16}]
        bias_drop $x $pin $tracks($up,$gate)

        set tie [expr {$x - $ring + 0.085}]
        mcon $tie $y
        bias_drop $tie $y $tracks($up,$body)

        set pin [expr {$y - $top - 0.55}]
        foreach side {-1 1} net [list $left $right] {
            set edge1 [expr {$x + $side * $inner}]
            set edge2 [expr {$x + $side * $outer}]
            rect metal1 [expr {min($edge1, $edge2)}] [expr {$pin - 0.16}] [expr {max($edge1, $edge2)}] [expr {$y + $bottom + 0.1}]
            set center [expr {$x + $side * ($inner + $outer) / 2.0}]
            bias_drop $center $pin $tracks($down,$net)
        }
        set x [expr {$x + $ring}]
    }
    set reach [expr {max($reach, $x)}]

    # rings of unlike devices stand apart, so one well covers the gaps of a pmos row
    if {$well} {
        rect nwell [expr {$first - 0.18}] [expr {$y - $top - 0.18}] [expr {$x + 0.18}] [expr {$y + $top + 0.18}]
    }
}

proc draw_bias {} {
    load bias

    # device cells
    # kind: device, w, l, then ring half width and height, s/d metal inner and outer edge,
    # s/d bottom and gate strip bottom as the generator draws them with no lower poly contact
    set kinds {
        p62 {pfet_01v8 6 2 1.8 3.74 1.03 1.26 -3.18 3.025}
        pl12 {pfet_01v8_lvt 1 2 1.8 1.24 1.03 1.26 -0.68 0.525}
        p0515 {pfet_01v8 0.5 15 8.3 0.99 7.53 7.76 -0.43 0.275}
        n22 {nfet_01v8 2 2 1.8 1.715 1.03 1.26 -1.155 1.005}
        n0525 {nfet_01v8 0.5 2.5 2.05 0.965 1.28 1.51 -0.405 0.255}
        n41 {nfet_01v8 4 1 1.3 2.715 0.53 0.76 -2.155 2.005}
        n0421 {nfet_01v8 0.42 1 1.3 0.925 0.53 0.76 -0.365 0.215}
    }
    dict for {kind shape} $kinds {
        lassign $shape device w l
        device bias_$kind $device [list w $w l $l botc 0]
    }
    device bias_resistor res_high_po_0p69 {l 34.17 nx 2}
    load bias

    # device rows between their track bands
    # mirror pairs sit side by side: the k = 4 units around the nbias diode, the pbias
    # diode beside its copies
    set nmos {
        mn4 n22 pcas vss nbias vss
        mn2a n22 pbias src nbias vss
        mn2b n22 pbias src nbias vss
        mn1 n22 nbias vss nbias vss
        mn2c n22 pbias src nbias vss
        mn2d n22 pbias src nbias vss
        mn3 n0525 ncas vss ncas vss
        mn5 n41 st vss nbias vss
        mn6 n0421 pbias vss st vss
    }
    set pmos {
        mp3 p62 ncas vdd pbias vdd
        mp1 p62 nbias vdd pbias vdd
        mp2 p62 pbias vdd pbias vdd
        mp4 pl12 pcas vdd pcas vdd
        mp5a p0515 vdd st1 vss vdd
        mp5b p0515 st1 st vss vdd
    }
    set bands {
        nmos_down {pcas vss pbias src nbias ncas st} 2.715
        nmos_up {nbias ncas st vss} 0
        pmos_down {ncas vdd nbias pbias pcas st1 st} 3.74
        pmos_up {pbias pcas vss vdd} 0
    }
    set start 4.0
    set reach 0
    set y 0.5
    foreach {band nets height} $bands {
        foreach net $nets {
            set tracks($band,$net) $y
            lappend levels($net) $y
            set y [expr {$y + 0.8}]
        }
        if {$height > 0} {
            set center [expr {$y + 0.35 + $height}]
            set y [expr {$center + $height + 1.15}]
            set rows($band) $center
        }
    }
    bias_row $start $rows(nmos_down) $nmos $kinds nmos_up nmos_down 0
    bias_row $start $rows(pmos_down) $pmos $kinds pmos_up pmos_down 1

    # resistors
    # the two bars stand at the left edge; their upper ends join as mid
    set xr 1.58
    set yr 19.815
    place bias_resistor $xr $yr
    rect metal1 [expr {$xr - 0.88}] [expr {$yr + 17.6}] [expr {$xr + 0.88}] [expr {$yr + 18.6}]
    rect locali [expr {$xr + 0.93}] [expr {$yr - 18.4}] [expr {$xr + 1.58}] [expr {$yr - 17.9}]
    bias_drop [expr {$xr - 0.585}] [expr {$yr - 18.08}] $tracks(nmos_down,src)
    bias_drop [expr {$xr + 0.585}] [expr {$yr - 18.08}] $tracks(nmos_down,vss)

    # tracks and joiners
    set joint [expr {$reach + 1.0}]
    foreach net {pbias pcas vss vdd ncas nbias st st1 src} {
        set far [expr {[llength $levels($net)] > 1 ? $joint : $reach}]
        set near [expr {$net in {src vss} ? $xr - 0.785 : $start}]
        foreach y $levels($net) {
            rect metal3 $near [expr {$y - 0.2}] [expr {$far + 0.2}] [expr {$y + 0.2}]
        }
        if {[llength $levels($net)] > 1} {
            rect metal2 [expr {$joint - 0.2}] [lindex [lsort -real $levels($net)] 0] [expr {$joint + 0.2}] [lindex [lsort -real $levels($net)] end]
            foreach y $levels($net) {
                via2 $joint $y
            }
            set joint [expr {$joint + 0.8}]
        }
    }

    # ports
    foreach {net band} {vdd pmos_up vss nmos_up nbias nmos_up ncas nmos_up pbias pmos_up pcas pmos_up} {
        set y $tracks($band,$net)
        port_label $net metal3 $start [expr {$y - 0.2}] [expr {$start + 0.5}] [expr {$y + 0.2}]
    }

    gds write build/gds/bias.gds
}

foreach cell [expr {[info exists env(CELLS)] ? $env(CELLS) : {ota integrator mirror bias}}] {
    draw_$cell
}
quit -noprompt
