# drv_io: the input's series caps and DC paths, gate bias, common-mode damping, output lift and
# cascode gate bias (cells/drv_io.spice). Below the guard ring lie Rb1 and Rb2 under the gate feeds;
# then Cs1/Cs2 under M1/M2, top plates on the gates, with the Rcm row and Cdec between them; then
# Rs1|Rs2, whose outer ends reach the Cs bottom plates, the source pins. Above the output buses,
# the first cap row holds C1 (drain to tap) with Rt beside it; the second row holds Cb (cascode
# gate to vss), with the bias divider and the cascode feeds under it. Every pair is mirrored about
# the axis.

proc draw_io_devices {} {
    global fp
    foreach {cell w l} [list dev_rb $::rb_w $::rb_l dev_rs $::rs_w $::rs_l dev_rt $::rt_w $::rt_l \
            dev_rdt $::rdt_w $::rdt_l dev_rdb $::rdb_w $::rdb_l dev_rc $::rc_w $::rc_l \
            dev_rcm $::rcm_w $::rcm_l] {
        set bb [draw_device_cell $cell rppd [list w $w l $l bar 0 guard 0 doports 0]]
        set fp(half_$cell) [lindex $bb 3]
        set fp(halfw_$cell) [lindex $bb 2]
    }
    foreach {cell side key} [list dev_c1 $::c1_side p1 dev_cb $::cb_side pb dev_cs $::cs_side pcs] {
        set bb [draw_device_cell $cell cap_cmim [list w $side l $side doports 0]]
        set fp($key) [expr {[lindex $bb 2] - [lindex $bb 0]}]
    }
    set bb [draw_device_cell dev_cd cap_cmim [list w $::cd_w l $::cd_l doports 0]]
    set fp(pcd_w) [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set fp(pcd_l) [expr {[lindex $bb 3] - [lindex $bb 1]}]
}

# Rb, horizontal under the guard ring, gate ends outward; the bias line joins their inner ends
# across the axis. It carries no signal, so its length costs nothing, where a long gate run would
# load the gate.
proc draw_rb {} {
    global fp
    place_cell dev_rb [expr {-$fp(x_rb)}] $fp(y_rb) 90
    place_cell dev_rb $fp(x_rb) $fp(y_rb) 90
    set e [expr {$fp(x_rb) - [measure_res_end $::rb_l]}]
    paint_wire m2 0.4 [expr {-$e}] $fp(y_rb) $e $fp(y_rb)
}

# Cs under M1 and M2: the top plates are the gates, which the slice's straps feed; the bottom
# plates are the source pins. Rs below them: the vss ends meet on the axis over the trunk, the
# outer ends rise onto the bottom plates' outer corners.
proc draw_input {} {
    global fp
    foreach s {-1 1} {
        place_cell dev_cs [expr {$s * $fp(xs)}] $fp(y_csc)
        place_cell dev_rs [expr {$s * $fp(x_rs)}] $fp(y_rs) 90
        set xo [expr {$fp(x_rs) + [measure_res_end $::rs_l]}]
        paint_via_at 2 5 [expr {$s * $xo}] $fp(y_rs) 0.8
        set xp [expr {$fp(xs) + $fp(pcs) / 2.0}]
        paint_rect m5 [expr {$s * ($xp - 1.0)}] [expr {$fp(y_rs) - 0.4}] [expr {$s * ($xo + 0.4)}] \
            [expr {$fp(y_cst) - $fp(pcs) + 0.5}]
    }
    # One Metal2 plate over both vss ends and the via down from the trunk, with no notch
    set e [expr {$fp(x_rs) - [measure_res_end $::rs_l] + 0.225}]
    paint_rect m2 [expr {-$e}] [expr {$fp(y_rs) - 0.43}] $e [expr {$fp(y_rs) + 0.43}]
    paint_via_at 2 4 0 $fp(y_rs) 0.8
}

# Rcm horizontal, its right end on the bias line and its left end the centre tap inc; Cdec below,
# its top plate reached from the bias line's end, its bottom plate tied to the trunk underneath.
proc draw_cm_network {} {
    global fp
    set e [measure_res_end $::rcm_l]
    place_cell dev_rcm [expr {$fp(x_vb) - $e}] $fp(y_cm) 90
    paint_via_at 2 3 $fp(x_vb) $fp(y_cm) 0.6
    place_cell dev_cd 0 [expr {$fp(y_cdt) - $fp(pcd_l) / 2.0}]
    paint_via_at 3 6 $fp(x_vb) $fp(y_rf) 1.64
    paint_rect m6 [expr {$fp(x_vb) - 0.82}] [expr {$fp(y_cdt) - 1.6}] [expr {$fp(x_vb) + 0.82}] $fp(y_rf)
    set yb [expr {$fp(y_cdt) - $fp(pcd_l)}]
    paint_rect m5 -1.5 [expr {$yb - 1.4}] 1.5 [expr {$yb + 0.5}]
    paint_via_stack 4 5 -1.5 [expr {$yb - 1.4}] 1.5 [expr {$yb - 0.1}]
}

proc draw_caps {} {
    global fp
    foreach s {-1 1} {
        place_cell dev_c1 [expr {$s * ($fp(x_c1) + $fp(p1) / 2.0)}] [expr {$fp(y_r1) + $fp(p1) / 2.0}]
        place_cell dev_cb [expr {$s * (0.6 + $fp(pb) / 2.0)}] [expr {$fp(y_r2) + $fp(pb) / 2.0}]
        draw_vss_sheet $s
        draw_tap_node $s
        draw_rt $s
        draw_cb_landing $s
    }
    paint_rect m5 -0.7 $fp(y_r2) 0.7 [expr {$fp(y_r2) + $fp(pb)}]
}

# Cb's bottom plates are vss: a Metal5 strip over C1, 0.6 um clear of C1's plate (the tap), joins
# them and Rt's vss ends into one sheet that the spine on the axis ties to the star.
proc draw_vss_sheet {s} {
    global fp
    set ys [expr {$fp(y_r1) + $fp(p1) + 0.6}]
    paint_rect m5 0 $ys [expr {$s * ($fp(x_rt) + 0.5)}] $fp(y_r2)
}

# rfp/rfn: C1's bottom plate comes down below the row at its outer corner.
proc draw_tap_node {s} {
    global fp
    set c1out [expr {$fp(x_c1) + $fp(p1)}]
    paint_rect m5 [expr {$s * ($c1out - 1.6)}] $fp(y_rf_tap) [expr {$s * $c1out}] [expr {$fp(y_r1) + 0.1}]
}

# Rt beside C1's outer edge: its lower end on C1's bottom plate (the tap), its upper end up into
# the vss sheet.
proc draw_rt {s} {
    global fp
    set x $fp(x_rt)
    set yc $fp(y_rt)
    set e [measure_res_end $::rt_l]
    place_cell dev_rt [expr {$s * $x}] $yc
    set c1out [expr {$fp(x_c1) + $fp(p1)}]
    paint_via_at 2 5 [expr {$s * $x}] [expr {$yc - $e}] 0.8
    paint_rect m5 [expr {$s * ($c1out - 0.1)}] [expr {$yc - $e - 0.4}] [expr {$s * ($x + 0.4)}] [expr {$yc - $e + 0.4}]
    paint_via_at 2 5 [expr {$s * $x}] [expr {$yc + $e}] 0.8
    paint_rect m5 [expr {$s * ($x - 0.4)}] [expr {$yc + $e - 0.4}] [expr {$s * ($x + 0.4)}] \
        [expr {$fp(y_r1) + $fp(p1) + 1.0}]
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

# The bias rows under Cb: Rc1|Rc2, then Rdt, then Rdb, all straight and horizontal,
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
    set rc_in $fp(x_rc_in)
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
    draw_input
    draw_cm_network
    draw_caps
    draw_bias_rows
}
