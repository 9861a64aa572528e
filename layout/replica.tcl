# replica: MR, M1's finger, under MRC, M3's finger, with the follower MF beside them
# (cells/replica.spice). MR sits on the axis in M1's row and MRC above it in M3's row, inside the
# same guard ring and with the same gate rings and contacts as M1 and M3, so that the finger sees
# what M1 sees. MF stands left of MRC; its load Rf lies below the guard ring with the bias line.

proc draw_replica_devices {} {
    global fp
    set bb [draw_device_cell dev_mr sg13_hv_nmos [list_mos_params $::m1_wf $::m1_l $::rep_nf]]
    set fp(wr) [lindex $bb 2]
    set bb [draw_device_cell dev_mrc sg13_hv_nmos [list_mos_params $::m3_wf $::m3_l $::rep_nf]]
    set fp(wrc) [lindex $bb 2]
    set bb [draw_device_cell dev_mf sg13_hv_nmos [list_mos_params $::mf_w $::mf_l 1 25]]
    set fp(wf) [lindex $bb 2]
    set fp(hf) [lindex $bb 3]
    draw_device_cell dev_rf rppd [list w $::rf_w l $::rf_l bar 0 guard 0 doports 0]
    set fp(dr) [measure_diff_half $::rep_nf $::m1_l]
    set fp(drc) [measure_diff_half $::rep_nf $::m3_l]
    set fp(df) [measure_diff_half 1 $::mf_l]
    set fp(stub_in_r) [measure_stub_inner $::m1_wf]
    set fp(stub_in_rc) [measure_stub_inner $::m3_wf]
    set fp(stub_in_f) [measure_stub_inner $::mf_w 25]
}

proc build_replica {} {
    global fp
    start_cell replica
    place_cell dev_mr 0 $fp(y1c)
    place_cell dev_mrc 0 $fp(y3c)
    place_cell dev_mf $fp(x_mf) $fp(y3c)
    wire_replica_stack
    wire_follower
    draw_rf
}

# MR's sources down to the vss bus; one Metal2 plate from MR's drains over both gate rings to
# MRC's sources, as in the stacks of M1 and M3; MRC's drains, ibias, on the plate above.
proc wire_replica_stack {} {
    global fp
    set yplate [expr {$fp(y1c) + $fp(h1) + $fp(row_gap) / 2.0}]
    set dr $fp(dr)
    set drc $fp(drc)
    paint_rect m2 [expr {-$dr}] $fp(bus_vss_bot) $dr [expr {$fp(y1c) - $fp(stub_in_r)}]
    paint_rect m2 [expr {-$dr}] [expr {$fp(y1c) + $fp(stub_in_r)}] $dr [expr {$yplate + 0.3}]
    paint_rect m2 [expr {-$drc}] [expr {$yplate - 0.3}] $drc [expr {$fp(y3c) - $fp(stub_in_rc)}]
    paint_rect m2 [expr {-$drc}] [expr {$fp(y3c) + $fp(stub_in_rc)}] $drc $fp(y_ibias)

    # MR's gate: a pad on its ring's west side, over to the bias line at x_vb
    set yi $fp(y_ib)
    paint_rect m1 [expr {-$fp(wr) - 0.6}] [expr {$yi - 0.3}] [expr {-$fp(wr) + 0.1}] [expr {$yi + 0.3}]
    paint_via_stack 1 2 [expr {-$fp(wr) - 0.6}] [expr {$yi - 0.3}] [expr {-$fp(wr)}] [expr {$yi + 0.3}]
    paint_rect m2 [expr {$fp(x_vb) - 0.3}] [expr {$yi - 0.3}] [expr {-$fp(wr)}] [expr {$yi + 0.3}]
    paint_via_at 2 3 $fp(x_vb) $yi 0.6

    # MRC's gate: a pad on its ring's east side, up to vcas on Metal3
    set xv [expr {$fp(wrc) + 0.55}]
    paint_rect m1 [expr {$fp(wrc) - 0.1}] [expr {$fp(y3c) - 0.4}] [expr {$xv + 0.3}] [expr {$fp(y3c) + 0.4}]
    paint_via_at 1 3 $xv $fp(y3c) 0.6
    paint_wire m3 0.6 $xv $fp(y3c) $xv $fp(y_rr1)
    paint_wire m3 0.6 $xv $fp(y_rr1) $fp(x_rc_in) $fp(y_rr1)
}

# MF: gate from ibias across to MRC's drain plate, drain up to vdd at Rdt's end, source down to
# the bias line.
proc wire_follower {} {
    global fp
    set x $fp(x_mf)
    set y $fp(y3c)
    set df $fp(df)
    set yg [expr {$y + $fp(hf) - 0.4}]
    set xe [expr {$x + $fp(wf)}]
    paint_rect m1 [expr {$xe - 0.1}] [expr {$yg - 0.3}] [expr {$xe + 0.7}] [expr {$yg + 0.3}]
    paint_via_stack 1 2 [expr {$xe + 0.1}] [expr {$yg - 0.3}] [expr {$xe + 0.7}] [expr {$yg + 0.3}]
    paint_rect m2 [expr {$xe + 0.1}] [expr {$yg - 0.3}] [expr {-$fp(drc) + 0.1}] [expr {$yg + 0.3}]

    # Drain plate, then Metal3 up to vdd
    set yd [expr {$y + $fp(hf) + 0.6}]
    paint_rect m2 [expr {$x - $df}] [expr {$y + $fp(stub_in_f)}] [expr {$x + $df}] [expr {$yd + 0.3}]
    paint_via_at 2 3 $x $yd 0.6
    paint_wire m3 0.6 $x $yd $fp(x_vdd) $yd
    paint_wire m3 0.6 $fp(x_vdd) $yd $fp(x_vdd) $fp(y_rr2)

    # Source plate, then Metal3 down the bias line
    set ys [expr {$y - $fp(hf) - 0.6}]
    paint_rect m2 [expr {$x - $df}] [expr {$ys - 0.3}] [expr {$x + $df}] [expr {$y - $fp(stub_in_f)}]
    paint_rect m2 [expr {$x - $df}] [expr {$ys - 0.3}] [expr {$fp(x_vb) + 0.3}] [expr {$ys + 0.3}]
    paint_via_at 2 3 $fp(x_vb) $ys 0.6
    paint_wire m3 0.6 $fp(x_vb) $ys $fp(x_vb) $fp(y_rf)
}

# Rf, horizontal below the Rcm row: its left end on the bias line, its right end onto Metal4
# and across to the vss trunk on the axis.
proc draw_rf {} {
    global fp
    set e [measure_res_end $::rf_l]
    set xc [expr {$fp(x_vb) + $e}]
    place_cell dev_rf $xc $fp(y_rf) 90
    paint_via_at 2 3 $fp(x_vb) $fp(y_rf) 0.6
    set xr [expr {$xc + $e}]
    paint_via_at 2 4 $xr $fp(y_rf) 0.8
    paint_rect m4 0 [expr {$fp(y_rf) - 0.4}] $xr [expr {$fp(y_rf) + 0.4}]
}
