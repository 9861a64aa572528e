# drv_core: gm pair M1/M2, cascodes M3/M4, cross-coupled C_N (cells/drv_core.spice).
# Each side is one cascode stack: M3 straight above M1 on the same centre line, the shared
# node x a single Metal2 plate across the gap between their gate rings. The right side is the
# left one mirrored about the axis. C_N sit on the axis column between the stacks, each over
# the inner end of the x plate that is its bottom plate.

proc draw_core_devices {} {
    global fp
    set bb [draw_device_cell dev_m1 sg13_hv_nmos [list_mos_params $::m1_wf $::m1_l $::m1_nf]]
    set fp(w1) [lindex $bb 2]
    set fp(h1) [lindex $bb 3]
    set bb [draw_device_cell dev_m3 sg13_hv_nmos [list_mos_params $::m3_wf $::m3_l $::m3_nf]]
    set fp(w3) [lindex $bb 2]
    set fp(h3) [lindex $bb 3]
    set fp(d1) [measure_diff_half $::m1_nf $::m1_l]
    set fp(d3) [measure_diff_half $::m3_nf $::m3_l]
    set fp(stub_in1) [measure_stub_inner $::m1_wf]
    set fp(stub_in3) [measure_stub_inner $::m3_wf]
    set bb [draw_device_cell dev_cn cap_cmim [list w $::cn_side l $::cn_side doports 0]]
    set fp(pcn) [expr {[lindex $bb 2] - [lindex $bb 0]}]
}

# One side; s is -1 for the left (M1, M3, CN2) and +1 for the right (M2, M4, CN1).
proc draw_core_side {s} {
    global fp
    set orient [expr {$s < 0 ? "0" : "h"}]
    place_cell dev_m1 [expr {$s * $fp(xs)}] $fp(y1c) $orient
    place_cell dev_m3 [expr {$s * $fp(xs)}] $fp(y3c) $orient
    draw_stack_plates $s
    draw_output_bus $s
    draw_cn_foot $s
    # M1's gate: fed on both sides of its ring, the inner to C_N, the outer to Rb and the
    # input; Ccm's top plate joins the two on TopMetal1. M3's gate: outer side, away from the
    # C_N and the replica.
    widen_gate_ring $s
    draw_gate_feed $s [expr {$fp(xs) - $fp(w1)}] -1 $fp(y_gs) [expr {$fp(y1c) + $fp(h1) - 0.9}]
    draw_gate_feed $s [expr {$fp(xs) + $fp(w1)}] 1 [expr {$fp(y1c) - $fp(h1) + 0.9}] \
        [expr {$fp(y1c) + $fp(h1) - 0.9}]
    draw_gate_tap $s [expr {$fp(xs) + $fp(w3)}] $fp(y3c) 1 3
}

# The generator's gate ring is 0.16 um of Metal1, about 0.7 ohm per um, and reaches the middle
# fingers only along 17 um of it: the bottom side widens down toward the guard ring and the top
# side up toward M3's ring, which leaves 0.45 um and 0.56 um of space. Both reach out past the
# ring's sides to the feed strips.
proc widen_gate_ring {s} {
    global fp
    set x0 [expr {$s * ($fp(xs) - $fp(w1) - $fp(feed_out))}]
    set x1 [expr {$s * ($fp(xs) + $fp(w1) + $fp(feed_out))}]
    set yr [expr {$fp(h1) - 0.07}]
    paint_rect m1 $x0 $fp(y_gb) $x1 [expr {$fp(y1c) - $yr + 0.16}]
    paint_rect m1 $x0 [expr {$fp(y1c) + $yr - 0.16}] $x1 $fp(y_gt)
}

# A full-height Metal1 strip beside a side of M1's gate ring at |x| = xring, and a via stack up
# to TopMetal1 over the strip from y0 to y1; dir is +1 on the side away from the axis. The strip
# feeds the widened top and bottom sides at once; the stack's many cuts keep the feed under an
# ohm (each cut is about 9 ohm). A 0.25 um slot keeps the strip off the ring's own side, which
# stays 0.18 um from the last finger's Metal1: a wide line there needs 0.22 um (M1.e).
proc draw_gate_feed {s xring dir y0 y1} {
    global fp
    set xa [expr {$s * ($xring + $dir * 0.25)}]
    set xb [expr {$s * ($xring + $dir * $fp(feed_out))}]
    paint_rect m1 $xa $fp(y_gb) $xb $fp(y_gt)
    set xc [expr {$s * ($xring + $dir * 0.3)}]
    set xd [expr {$s * ($xring + $dir * ($fp(feed_out) - 0.05))}]
    paint_via_stack 1 6 $xc $y0 $xd $y1
}

# The generator's source stubs fill the lower part of each finger and its drain stubs the upper
# part, so three Metal2 plates strap the stack without crossing: vss under M1, x from M1's drains
# over both gate rings to M3's sources (the cascode node has no wire of its own), and d above M3.
proc draw_stack_plates {s} {
    global fp
    set xs [expr {$s * $fp(xs)}]
    set yplate [expr {$fp(y1c) + $fp(h1) + $fp(row_gap) / 2.0}]
    paint_rect m2 [expr {$xs - $fp(d1)}] $fp(bus_vss_bot) [expr {$xs + $fp(d1)}] \
        [expr {$fp(y1c) - $fp(stub_in1)}]
    paint_rect m2 [expr {$xs - $fp(d1)}] [expr {$fp(y1c) + $fp(stub_in1)}] \
        [expr {$xs + $fp(d1)}] [expr {$yplate + 0.3}]
    paint_rect m2 [expr {$xs - $fp(d3)}] [expr {$yplate - 0.3}] \
        [expr {$xs + $fp(d3)}] [expr {$fp(y3c) - $fp(stub_in3)}]
    paint_rect m2 [expr {$xs - $fp(d3)}] [expr {$fp(y3c) + $fp(stub_in3)}] \
        [expr {$xs + $fp(d3)}] $fp(bus_y1)
}

# The d plate ends in a 3 um bus of Metal2 and Metal3 in parallel over the guard ring's top
# side: each output carries its DC current and the RF current into C1.
proc draw_output_bus {s} {
    global fp
    set xs [expr {$s * $fp(xs)}]
    paint_rect m3 [expr {$xs - $fp(d3)}] $fp(bus_y0) [expr {$xs + $fp(d3)}] $fp(bus_y1)
    paint_rect via2 [expr {$xs - $fp(d3) + 0.3}] [expr {$fp(bus_y0) + 0.3}] \
        [expr {$xs + $fp(d3) - 0.3}] [expr {$fp(bus_y1) - 0.3}]
}

# The x plate reaches into the axis column under its C_N, whose bottom plate it is.
proc draw_cn_foot {s} {
    global fp
    set xin [expr {$fp(xs) - $fp(d3)}]
    paint_rect m2 [expr {$s * ($xin + 0.1)}] [expr {$fp(y_cnv) - 0.4}] \
        [expr {$s * ($fp(x_cnv) - 0.4)}] [expr {$fp(y_cnv) + 0.4}]
    paint_via_at 2 5 [expr {$s * $fp(x_cnv)}] $fp(y_cnv)
    place_cell dev_cn [expr {$s * (0.3 + $fp(pcn) / 2.0)}] [expr {$fp(y_cnb) + $fp(pcn) / 2.0}]
}

# A Metal1 pad on a gate ring's side at |x| = xring, and a via stack beside it up to metal top;
# dir is +1 when the stack lies away from the axis.
proc draw_gate_tap {s xring y dir top} {
    set xv [expr {$xring + $dir * 0.55}]
    paint_rect m1 [expr {$s * ($xring - $dir * 0.1)}] [expr {$y - 0.4}] \
        [expr {$s * ($xv + $dir * 0.3)}] [expr {$y + 0.4}]
    paint_via_at 1 $top [expr {$s * $xv}] $y 0.6
}

# The C_N cross: CN1 (right) top plate to g1 on TopMetal1, CN2 (left) top plate to g2 on
# Metal5 underneath; the two runs cross once, on different metals.
proc draw_cn_cross {} {
    global fp
    set gx $fp(x_gi)
    # CN1: down from its top plate near the axis, then left to g1.
    set x0 [expr {0.3 + 0.8}]
    paint_rect m6 $x0 [expr {$fp(y_s1) - 0.82}] [expr {$x0 + 1.64}] [expr {$fp(y_cnb) + 1.6}]
    paint_rect m6 [expr {-$gx - 0.82}] [expr {$fp(y_s1) - 0.82}] [expr {$x0 + 1.64}] [expr {$fp(y_s1) + 0.82}]
    paint_via_at 5 6 [expr {-$gx}] $fp(y_s1) 1.64
    # CN2: down from its top plate's outer edge to a TopVia1, then on Metal5 to g2.
    set x2 [expr {-(0.3 + $fp(pcn) - 0.8 - 0.82)}]
    paint_rect m6 [expr {$x2 - 0.82}] [expr {$fp(y_p) - 0.82}] [expr {$x2 + 0.82}] [expr {$fp(y_cnb) + 1.6}]
    paint_via_at 5 6 $x2 $fp(y_p) 1.64
    paint_rect m5 $x2 [expr {$fp(y_p) - 0.5}] [expr {$gx + 0.5}] [expr {$fp(y_p) + 0.5}]
    paint_rect m5 [expr {$gx - 0.5}] [expr {$fp(y_s1) - 0.5}] [expr {$gx + 0.5}] [expr {$fp(y_p) + 0.5}]
}

# One substrate ring around every nmos (M1 to M4 and MR), tied to vss along its bottom side,
# where a Metal2 bus gathers the sources.
proc draw_guard_ring {} {
    global fp
    set_box [expr {-$fp(XA)}] 0 $fp(XA) $fp(yt)
    sg13g2::hvsubconn_guard_draw
    # The kit's ring is 0.3 um of diffusion, whose thick-oxide marker (0.84 um) is under TGO.f
    # (0.86 um) wherever no device's marker merges with it: widen the diffusion to 0.5 um.
    set a $fp(XA)
    set t $fp(yt)
    foreach {x1 y1 x2 y2} [list -$a -0.25 $a 0.25  -$a [expr {$t - 0.25}] $a [expr {$t + 0.25}] \
            [expr {-$a - 0.25}] 0 [expr {-$a + 0.25}] $t  [expr {$a - 0.25}] 0 [expr {$a + 0.25}] $t] {
        paint_rect hvpsd $x1 $y1 $x2 $y2
    }
    paint_rect m1 [expr {-$fp(XA)}] -0.4 $fp(XA) 0.4
    paint_rect m2 [expr {-$fp(XA)}] $fp(bus_vss_bot) $fp(XA) $fp(bus_vss_top)
    paint_rect via1 [expr {-$fp(XA) + 0.3}] -0.3 [expr {$fp(XA) - 0.3}] 0.3
    # Between the two source plates the bus fills the axis column up to below the inner gate
    # feeds: the sources reach the vss port on the axis through 5.2 um of Metal2, not 1.5 um.
    set xf [expr {$fp(xs) - $fp(d1)}]
    paint_rect m2 [expr {-$xf}] $fp(bus_vss_bot) $xf $fp(y_fill)
    draw_source_layers
}

# Metal3 and Metal4 over the lower source plates and the fill, each side apart: Metal3 stops
# clear of the bias line and the star, Metal4 clear of the return spine, so they add to the sources'
# side only and meet the return nowhere but at the star.
proc draw_source_layers {} {
    global fp
    set xe [expr {$fp(xs) + $fp(d1)}]
    set x3 [expr {-$fp(x_vb) + 0.7}]
    set x4 [expr {$fp(x_sp) + 0.5}]
    foreach s {-1 1} {
        paint_via_stack 2 3 [expr {$s * $x3}] $fp(bus_vss_bot) [expr {$s * $x4}] $fp(y_fill)
        paint_via_stack 2 4 [expr {$s * $x4}] $fp(bus_vss_bot) [expr {$s * $xe}] $fp(y_fill)
    }
}

proc build_drv_core {} {
    start_cell drv_core
    draw_guard_ring
    draw_core_side -1
    draw_core_side 1
    draw_cn_cross
}
