# drv_io: gate bias resistors, output tap divider, tap resistors and cascode gate bias
# (cells/drv_io.spice). Rb1/Rb2 lie under the guard ring's bottom side, bias ends on the axis
# next to the replica, gate ends at the outer sides of M1/M2. Above the output buses, the first
# cap row holds C1 (drain to tap) inside and C2 (tap to vss) outside, with Rt beside C2; the
# second row holds Cb (cascode gate to vss). The bias divider and the cascode feeds run under
# Cb's vss bottom plates. Below Rb, Ccm1/Ccm2 sit under M1/M2 with Rcm on the axis between
# them. Every pair is mirrored about the axis.

proc draw_io_devices {} {
    global fp
    foreach {cell w l} [list dev_rb $::rb_w $::rb_l dev_rt $::rt_w $::rt_l dev_rdt $::rdt_w $::rdt_l \
            dev_rdb $::rdb_w $::rdb_l dev_rc $::rc_w $::rc_l dev_rcm $::rcm_w $::rcm_l] {
        set bb [draw_device_cell $cell rppd [list w $w l $l bar 0 guard 0 doports 0]]
        set fp(half_$cell) [lindex $bb 3]
        set fp(halfw_$cell) [lindex $bb 2]
    }
    foreach {cell side key} [list dev_c1 $::c1_side p1 dev_c2 $::c2_side p2 dev_cb $::cb_side pb \
            dev_cm $::ccm_side pcm] {
        set bb [draw_device_cell $cell cap_cmim [list w $side l $side doports 0]]
        set fp($key) [expr {[lindex $bb 2] - [lindex $bb 0]}]
    }
}

# Rb, horizontal under the guard ring: the bias ends meet on the axis.
proc draw_rb {} {
    global fp
    place_cell dev_rb [expr {-$fp(x_rb)}] $fp(y_rb) 90
    place_cell dev_rb $fp(x_rb) $fp(y_rb) 90
    set e [expr {$fp(x_rb) - [measure_res_end $::rb_l]}]
    paint_wire m2 0.4 [expr {-$e}] $fp(y_rb) $e $fp(y_rb)
}

# Ccm1 (left, g1) and Ccm2 (right, g2) under M1 and M2; their bottom plates are mcm, joined
# by a Metal5 bar on which Rcm's lower end lands. Rcm stands on the axis, current along y, its
# upper end (vss) stacked to Metal4 for the run up to the star. The top plates' wiring to the
# gates is the slice's (wire_gate_straps).
proc draw_cm_network {} {
    global fp
    foreach s {-1 1} {
        place_cell dev_cm [expr {$s * $fp(xs)}] $fp(y_cmc)
    }
    place_cell dev_rcm 0 $fp(y_xr)
    set e [measure_res_end $::rcm_l]
    set xw [expr {$fp(halfw_dev_rcm) - 0.07}]
    set ytop [expr {$fp(y_xr) + $e - 0.225}]
    set ybot [expr {$fp(y_xr) - $e + 0.225}]
    paint_via_stack 2 4 [expr {-$xw}] $ytop $xw [expr {$ytop + 1.2}]
    paint_via_stack 2 5 [expr {-$xw}] [expr {$ybot - 1.2}] $xw $ybot
    set xb [expr {$fp(xs) - $fp(pcm) / 2.0 + 0.5}]
    paint_rect m5 [expr {-$xb}] [expr {$ybot - 3.0}] $xb $ybot
}

proc draw_caps {} {
    global fp
    foreach s {-1 1} {
        place_cell dev_c1 [expr {$s * ($fp(x_c1) + $fp(p1) / 2.0)}] [expr {$fp(y_r1) + $fp(p1) / 2.0}]
        place_cell dev_c2 [expr {$s * $fp(x_c2)}] [expr {$fp(y_r1) + $fp(p2) / 2.0}]
        place_cell dev_cb [expr {$s * (0.6 + $fp(pb) / 2.0)}] [expr {$fp(y_r2) + $fp(pb) / 2.0}]
        draw_vss_sheet $s
        draw_tap_node $s
        draw_rt $s
        draw_cb_landing $s
    }
    paint_rect m5 -0.7 $fp(y_r2) 0.7 [expr {$fp(y_r2) + $fp(pb)}]
}

# C2's and Cb's bottom plates are all vss: a Metal5 strip over C1, 0.6 um clear of C1's plate
# (the tap), joins them into one sheet that the spine on the axis ties to the guard ring.
proc draw_vss_sheet {s} {
    global fp
    set c2x0 [expr {$fp(x_c2) - $fp(p2) / 2.0 + 0.5}]
    set c2x1 [expr {$fp(x_c2) + $fp(p2) / 2.0 - 0.5}]
    set ys [expr {$fp(y_r1) + $fp(p1) + 0.6}]
    paint_rect m5 0 $ys [expr {$s * $c2x1}] $fp(y_r2)
    paint_rect m5 [expr {$s * $c2x0}] [expr {$fp(y_r1) + min($fp(p2), $fp(p1)) - 0.1}] [expr {$s * $c2x1}] $ys
}

# rfp/rfn below the gap between C1 and C2: C1's bottom plate comes down, C2's top plate comes
# down and across; TopVia1 joins them.
proc draw_tap_node {s} {
    global fp
    set x $fp(x_rf)
    set y $fp(y_rf)
    set c1out [expr {$fp(x_c1) + $fp(p1)}]
    paint_rect m5 [expr {$s * ($c1out - 1.6)}] $y [expr {$s * $c1out}] [expr {$fp(y_r1) + 0.1}]
    paint_via_at 5 6 [expr {$s * $x}] $y 1.64
    set c2in [expr {$fp(x_c2) - $fp(p2) / 2.0 + 0.8}]
    paint_rect m6 [expr {$s * ($x - 0.82)}] [expr {$y - 0.82}] [expr {$s * ($c2in + 1.64)}] [expr {$y + 0.82}]
    paint_rect m6 [expr {$s * $c2in}] $y [expr {$s * ($c2in + 1.64)}] [expr {$fp(y_r1) + 1.6}]
}

# Rt beside C2's outer edge: its upper end on C2's top plate (the tap), its lower end on C2's
# bottom plate (vss).
proc draw_rt {s} {
    global fp
    set x $fp(x_rt)
    set yc $fp(y_rt)
    set e [measure_res_end $::rt_l]
    place_cell dev_rt [expr {$s * $x}] $yc
    set c2out [expr {$fp(x_c2) + $fp(p2) / 2.0}]
    paint_via_at 2 5 [expr {$s * $x}] [expr {$yc - $e}] 0.8
    paint_rect m5 [expr {$s * ($c2out - 0.1)}] [expr {$yc - $e - 0.4}] [expr {$s * ($x + 0.4)}] [expr {$yc - $e + 0.4}]
    paint_via_at 2 6 [expr {$s * $x}] [expr {$yc + $e}] 1.64
    paint_rect m6 [expr {$s * ($c2out - 0.8 - 1.64)}] [expr {$yc + $e - 0.82}] [expr {$s * ($x + 0.82)}] [expr {$yc + $e + 0.82}]
}

# Cb's top plate reaches out beyond Cb's edge to a stack onto Metal3, where c1/c2 arrive.
proc draw_cb_landing {s} {
    global fp
    set x $fp(x_cl)
    set y $fp(y_rr1)
    paint_via_at 3 6 [expr {$s * $x}] $y 1.64
    set cbout [expr {0.6 + $fp(pb) - 0.8}]
    paint_rect m6 [expr {$s * ($cbout - 1.64)}] [expr {$y - 0.82}] [expr {$s * ($x + 0.82)}] [expr {$y + 0.82}]
}

# The bias rows under Cb's vss plates: Rc1|Rc2, then Rdt, then Rdb, all straight and horizontal,
# so that no bend adds to a length that the schematic gives.
proc draw_bias_rows {} {
    global fp
    place_cell dev_rc [expr {-$fp(x_rc)}] $fp(y_rr1) 90
    place_cell dev_rc $fp(x_rc) $fp(y_rr1) 90
    place_cell dev_rdt 0 $fp(y_rr2) 90
    place_cell dev_rdb 0 $fp(y_rr3) 90
    wire_vcas
    wire_divider_ends
}

# vcas joins the inner ends of Rc1 and Rc2 with the right ends of Rdt and Rdb. It rises from
# Rc2's inner end, so that c2's run along the first row stays clear of it.
proc wire_vcas {} {
    global fp
    set rc_in [expr {$fp(x_rc) - [measure_res_end $::rc_l]}]
    set rdt_end [measure_res_end $::rdt_l]
    set rdb_end [measure_res_end $::rdb_l]
    paint_wire m2 0.4 [expr {-$rc_in}] $fp(y_rr1) $rc_in $fp(y_rr1)
    paint_via_at 2 3 $rc_in $fp(y_rr1) 0.6
    paint_via_at 2 3 $rdt_end $fp(y_rr2) 0.6
    paint_via_at 2 3 $rdb_end $fp(y_rr3) 0.6
    paint_wire m3 0.6 $rc_in $fp(y_rr1) $rc_in $fp(y_rr2)
    paint_wire m3 0.6 $rc_in $fp(y_rr2) $rdb_end $fp(y_rr2)
    paint_wire m3 0.6 $rdb_end $fp(y_rr2) $rdb_end $fp(y_rr3)
}

# vdd from Rdt's left end out to the slice's left edge on Metal3; Rdb's left end up into the
# vss sheet.
proc wire_divider_ends {} {
    global fp
    set rdt_end [measure_res_end $::rdt_l]
    set rdb_end [measure_res_end $::rdb_l]
    paint_via_at 2 3 [expr {-$rdt_end}] $fp(y_rr2) 0.6
    paint_wire m3 0.6 [expr {-$rdt_end}] $fp(y_rr2) [expr {-$fp(X) + 0.3}] $fp(y_rr2)
    paint_via_at 2 5 [expr {-$rdb_end}] $fp(y_rr3) 0.8
    paint_rect m5 [expr {-(0.6 + $fp(pb) - 0.1)}] [expr {$fp(y_rr3) - 0.4}] \
        [expr {-$rdb_end - 0.4}] [expr {$fp(y_rr3) + 0.4}]
}

proc build_drv_io {} {
    start_cell drv_io
    draw_rb
    draw_cm_network
    draw_caps
    draw_bias_rows
}
