# driver_slice: the top cell. Places drv_core, drv_io, replica and bias_ref, wires them, labels
# the ports on metal and writes build/gds/driver_slice.gds. Run from the repository root through
# layout/layout.mk; Magic's own files go to build/magic.
#
# Floor plan, bottom to top, mirrored about x = 0 but for the replica and the bias line:
#   Rs1 | Rs2                     (source pins' DC paths; outer ends on the Cs bottom plates)
#   Cs1    Cdec    Cs2            (input series caps, top plates on the gates; bias line decoupling)
#          Rf, Rcm                (follower load; common-mode damping from the centre tap inc)
#   Rb1 ------- Rb2               (gate bias resistors under the gate feeds, the bias line between)
#   guard ring with the vss bus on its bottom side; the vss port is a star on the axis
#   M1 |     MR     | M2          (gm row; replica finger between the pair)
#   M3 | MF MRC CN2 CN1 | M4      (cascode row; C_N over the ends of the x plates)
#   outp bus        outn bus      (Metal2 + Metal3, 3 um)
#   Rt C1 | C1' Rt'               (first cap row; taps at C1's outer corners, Rt beside C1)
#   Cb | Cb'                      (second cap row, one vss sheet; bias rows under Cb)
#   bias_ref                      (the reference; its iout comes down the axis onto ibias)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# SIZES names another sizes file, to try a layout on sizes not yet in cells/sizes.tcl.
if {[info exists ::env(SIZES)]} {
    source $::env(SIZES)
} else {
    source $root/cells/sizes.tcl
}
# The reference's sizes, in bias:: apart from the slice's
namespace eval bias {}
set f [open $root/cells/bias_sizes.tcl]
foreach {line name value} [regexp -all -inline -line {^set (\S+) (\S+)$} [read $f]] {
    set bias::$name $value
}
close $f
source $here/common.tcl
source $here/replica.tcl
source $here/drv_core.tcl
source $here/drv_io.tcl
source $here/bias_ref.tcl

# Stops the build with the reason, rather than drawing a slice that fails later.
proc require_fit {ok what} {
    if {!$ok} {
        error "driver_slice: $what; the floor plan needs a change for these sizes"
    }
}

# The nmos block: every position follows from the drawn devices; clearances are the only numbers.
proc plan_block {} {
    global fp
    set fp(ring_clear) 1.2
    set fp(row_gap) 0.8
    set fp(bus_vss_bot) -0.6
    set fp(bus_vss_top) 0.9
    # Axis column: as wide as the two C_N side by side.
    set fp(cc) [expr {0.3 + $fp(pcn) + 0.6}]
    set wmax [expr {max($fp(w1), $fp(w3))}]
    set fp(xs) [expr {$fp(cc) + $wmax}]
    set fp(y1c) [expr {$fp(ring_clear) + $fp(h1)}]
    set fp(y3c) [expr {$fp(y1c) + $fp(h1) + $fp(row_gap) + $fp(h3)}]
    set fp(yt) [expr {$fp(y3c) + $fp(h3) + $fp(ring_clear)}]
    set fp(XA) [expr {$fp(xs) + $wmax + $fp(ring_clear)}]
    set fp(x_gi) [expr {$fp(xs) - $fp(w1) - 0.55}]
    set fp(x_go) [expr {$fp(xs) + $fp(w1) + 0.55}]
    set fp(x_cs) [expr {$fp(xs) + $fp(w3) + 0.55}]
    set fp(y_s1) [expr {$fp(y1c) - 1.0}]
    set fp(y_ib) [expr {$fp(y1c) + 2.5}]
    set fp(y_ibias) [expr {$fp(y3c) + $fp(h3) + 0.5}]
    require_fit [expr {$fp(wr) + 0.6 < $fp(x_gi) - 0.5}] "the replica does not fit between M1 and M2"
    # C_N's bottom-plate stack lands on the x plate; the two top-plate runs below the caps
    # need TopMetal1's 1.64 um width and 1.64 um space.
    set fp(y_cnv) [expr {max($fp(y1c) + $fp(h1) + $fp(row_gap) / 2.0 + 0.2, $fp(y_s1) + 5.5)}]
    set fp(y_cnb) [expr {$fp(y_cnv) - 0.7}]
    set fp(y_p) [expr {$fp(y_cnb) - 1.5}]
    set fp(x_cnv) [expr {0.3 + $fp(pcn) - 0.6}]
    require_fit [expr {$fp(y_cnv) + 0.4 <= $fp(y3c) - $fp(stub_in3)}] "C_N's stack misses the x plate"
    # M1's gate ring: the widened bottom and top sides, and the inner feed's stack above the
    # source fill of the axis column.
    set fp(y_gb) [expr {$fp(y1c) - $fp(h1) - 0.35}]
    set fp(y_gt) [expr {$fp(y1c) + $fp(h1) + 0.31}]
    set fp(y_gs) [expr {$fp(y_s1) - 0.3}]
    set fp(y_fill) [expr {$fp(y_s1) - 1.0}]
    set fp(feed_out) 2.6
    require_fit [expr {$fp(y_gb) >= 0.4 + 0.3 && $fp(y_gt) + 0.3 <= $fp(y3c) - $fp(h3) + 0.07}] \
        "the widened gate ring meets the guard ring or M3's ring"
    require_fit [expr {$fp(xs) + $fp(w1) + $fp(feed_out) + 0.6 < $fp(XA) - 0.25}] \
        "the outer gate feed meets the guard ring"
    require_fit [expr {$fp(xs) - $fp(w1) - $fp(feed_out) > $fp(x_cnv) + 0.4 + 0.3}] \
        "the inner gate feed meets C_N's stack"
    # The bias line runs beside the axis, which the vss star takes; MF stands left of it.
    set fp(x_vb) -3.2
    set fp(x_mf) [expr {$fp(x_vb) - 1.4}]
    require_fit [expr {$fp(x_mf) - $fp(wf) > -($fp(xs) - $fp(w3)) + 0.6}] "MF does not fit beside MRC"
    # Rb under the guard ring, each gate end below M1's outer gate feed; the bias line runs in
    # between. Rs lie below the Cs, vss ends on the axis.
    set fp(y_rb) [expr {$fp(bus_vss_bot) - 1.6}]
    set fp(x_rb) [expr {$fp(x_go) - [measure_res_end $::rb_l]}]
    set fp(x_rs) [expr {0.6 + $fp(half_dev_rs)}]
    require_fit [expr {$fp(x_rb) - [measure_res_end $::rb_l] > $fp(x_rs) - [measure_res_end $::rs_l]}] \
        "Rb is too long for the room beside the axis"
    # Cs under M1 and M2, top plates up to both gate feeds. Between them, the Rcm row, the Rf row
    # and Cdec, whose top plate keeps TopMetal1's 1.64 um from the gate straps above it.
    set fp(y_cst) [expr {$fp(y_rb) - 1.7}]
    set fp(y_csc) [expr {$fp(y_cst) - $fp(pcs) / 2.0}]
    set fp(y_cm) [expr {$fp(y_rb) - 1.1 - $fp(halfw_dev_rcm)}]
    set fp(y_rf) [expr {$fp(y_cm) - $fp(halfw_dev_rcm) - 1.0}]
    set fp(y_cdt) [expr {min($fp(y_rf) - 1.2, $fp(y_cst) - 3.0 - 1.64 + 0.6)}]
    set fp(y_rs) [expr {min($fp(y_cst) - $fp(pcs), $fp(y_cdt) - $fp(pcd_l) - 1.4) - 1.4}]
    require_fit [expr {$fp(pcd_w) / 2.0 + 0.6 < $fp(xs) - $fp(pcs) / 2.0}] "Cdec does not fit between the Cs"
    require_fit [expr {$fp(x_vb) + 2 * [measure_res_end $::rf_l] + 0.4 < $fp(xs) - $fp(w1) - $fp(feed_out) - 1.64}] \
        "Rf reaches the gate feed"
    # The vss star on the axis, over the bus and the fill; its via array is the only place
    # where the source side and the return side meet.
    set fp(y_star0) -0.5
    set fp(y_star1) [expr {$fp(y_fill) - 0.4}]
    set fp(x_star) 2.2
    set fp(x_sp) [expr {min(8.0, $fp(x_cnv) - 0.9)}]
    require_fit [expr {$fp(x_star) + 0.2 < -$fp(x_vb) - 0.3 - 0.21}] "the bias line meets the vss star"
    require_fit [expr {$fp(x_sp) + 0.5 <= $fp(x_cnv) - 0.4}] "the return spine meets C_N's stack"
}

# Output buses and the two cap rows above the block.
proc plan_caps {} {
    global fp
    set fp(bus_y0) [expr {$fp(yt) + 0.8}]
    set fp(bus_y1) [expr {$fp(bus_y0) + 3.0}]
    # The first cap row starts above the bus, or above C_N where a large C_N reaches higher.
    set fp(y_r1) [expr {max($fp(bus_y1) + 1.0, $fp(y_cnb) + $fp(pcn) + 1.0)}]
    # C1's inner edge sits 0.6 um from the axis, or farther out where a wide axis column pushes
    # the output stack out: C1's outer edge then stays 4.2 um past the stack's centre, which
    # keeps the stack's TopMetal1 1.64 um from the tap's.
    set fp(x_c1) [expr {max(0.6, $fp(xs) - $fp(d3) + 6.5 - $fp(p1))}]
    set fp(y_rf_tap) [expr {$fp(y_r1) - 1.8}]
    set fp(x_rt) [expr {$fp(x_c1) + $fp(p1) + 1.62}]
    set fp(y_rt) [expr {$fp(y_r1) + $fp(p1) / 2.0}]
    require_fit [expr {$fp(half_dev_rt) + 0.5 < $fp(p1) / 2.0}] "Rt is longer than C1"
    # Between the rows, room for a vss strip 0.6 um clear of C1's plate (the tap).
    set fp(y_r2) [expr {$fp(y_r1) + $fp(p1) + 1.6}]
    set fp(x_xc) [expr {max($fp(x_c1) + $fp(p1) / 2.0, $fp(xs) - $fp(d3) + 2.3)}]
    require_fit [expr {$fp(x_xc) + 2.0 <= min($fp(x_c1) + $fp(p1) - 0.8, $fp(xs) + $fp(d3) - 0.3)}] \
        "C1 does not reach over the output bus"
    set fp(x_cl) [expr {0.6 + $fp(pb) + 0.6 + 0.82}]
}

# Bias rows under Cb: Rc1|Rc2, Rdt, Rdb.
proc plan_bias_rows {} {
    global fp
    set fp(y_rr1) [expr {$fp(y_r2) + 1.5}]
    set fp(y_rr2) [expr {$fp(y_rr1) + 2.5}]
    set fp(y_rr3) [expr {$fp(y_rr2) + 2.5}]
    set fp(x_rc) [expr {1.0 + $fp(half_dev_rc)}]
    set fp(x_rc_in) [expr {$fp(x_rc) - [measure_res_end $::rc_l]}]
    set fp(x_vdd) [expr {-[measure_res_end $::rdt_l]}]
    require_fit [expr {$fp(x_vdd) - 0.3 > $fp(x_vb) + 0.3 + 0.21 && $fp(x_vdd) + 0.3 < -$fp(x_rc_in) - 0.3}] \
        "the vdd run meets the bias line or vcas"
    set fp(X) [expr {max($fp(XA) + 0.4, $fp(x_rt) + 1.0, $fp(x_cl) + 1.0, $fp(x_cs) + 0.8, \
        $fp(half_dev_rdb) + 0.6, 2 * $fp(half_dev_rc) + 1.6, $fp(x_rs) + $fp(half_dev_rs) + 0.5)}]
    require_fit [expr {$fp(x_cl) + 1.2 < $fp(x_cs)}] "Cb's landing meets the c1/c2 runs"
    require_fit [expr {$fp(y_rr3) + 1.0 < $fp(y_r2) + $fp(pb)}] "the bias rows stick out above Cb"
}

proc plan_slice {} {
    plan_block
    plan_caps
    plan_bias_rows
}

# C1's top plate down onto the Metal3 half of the output bus: a 4 um wide stack, the path of
# the RF output current.
proc wire_outputs {s} {
    global fp
    set xc [expr {$s * $fp(x_xc)}]
    set ym [expr {($fp(bus_y0) + $fp(bus_y1)) / 2.0}]
    paint_via_stack 3 6 [expr {$xc - 2.0}] [expr {$ym - 0.9}] [expr {$xc + 2.0}] [expr {$ym + 0.9}]
    paint_rect m6 [expr {$xc - 2.0}] $ym [expr {$xc + 2.0}] [expr {$fp(y_r1) + 1.6}]
}

# Rb's gate end, right under M1's outer gate tap, up the outside of M1 on Metal3, crossing the
# vss bus.
proc wire_gate_bias {s} {
    global fp
    set xg [expr {$s * $fp(x_go)}]
    paint_via_at 2 3 $xg $fp(y_rb) 0.6
    paint_wire m3 0.6 $xg $fp(y_rb) $xg $fp(y1c)
}

# Cs's top plate is the gate: a TopMetal1 bar along its top edge reaches out to both gate
# feeds of M1's ring, so the ring is fed from both ends and Cs sits on the gate with no thin
# metal between.
proc wire_gate_straps {s} {
    global fp
    set xi [expr {$fp(xs) - $fp(w1) - ($fp(feed_out) + 0.25) / 2.0}]
    set xo [expr {$fp(xs) + $fp(w1) + ($fp(feed_out) + 0.25) / 2.0}]
    set yb [expr {$fp(y_cst) - 3.0}]
    paint_rect m6 [expr {$s * ($xi - 1.5)}] $yb [expr {$s * ($xo + 1.5)}] [expr {$fp(y_cst) + 0.2}]
    paint_rect m6 [expr {$s * ($xi - 1.5)}] $yb [expr {$s * ($xi + 0.72)}] [expr {$fp(y_gs) + 1.0}]
    paint_rect m6 [expr {$s * ($xo - 0.72)}] $yb [expr {$s * ($xo + 1.5)}] [expr {$fp(y1c) - $fp(h1) + 2.0}]
}

# c1/c2 from M3's gate tap up beside the guard ring, past the bus, to Cb's landing and Rc.
proc wire_cascode_gates {s} {
    global fp
    set xcs [expr {$s * $fp(x_cs)}]
    paint_wire m3 0.6 $xcs $fp(y3c) $xcs $fp(y_rr1)
    paint_wire m3 0.6 $xcs $fp(y_rr1) [expr {$s * $fp(x_cl)}] $fp(y_rr1)
    set rc_out [expr {$s * ($fp(x_rc) + [measure_res_end $::rc_l])}]
    paint_wire m2 0.4 $rc_out $fp(y_rr1) $xcs $fp(y_rr1)
    paint_via_at 2 3 $xcs $fp(y_rr1) 0.6
}

# The bias line, which comes down beside the axis on Metal3 from MF's source past MR's gate,
# onto the bias ends of the Rb pair.
proc wire_bias_line {} {
    global fp
    set x $fp(x_vb)
    paint_via_at 2 3 $x $fp(y_rb) 0.6
    paint_wire m2 0.4 [expr {$x - 0.3}] $fp(y_rb) 0 $fp(y_rb)
}

# vss is a star at its port on the axis. The sources of M1, M2 and the replica reach it on the
# Metal1 and Metal2 bus and fill; the output's return (Rt, Cb, Rdb) comes down the axis on
# Metal4 from the vss sheet, and the trunk of the parts below the ring (Rs, Rf, Cdec) comes up
# on Metal4. The sides meet only in the star's Via2 array, and the guard ring is tied on the
# source side alone, so no return current flows in the sources' metal. The spine keeps off
# Metal3, where vdd and vcas run up past it to the bias rows.
proc wire_vss_star {} {
    global fp
    set xa $fp(x_star)
    set xp $fp(x_sp)
    set ytop [expr {$fp(y_r2) - 0.1}]
    paint_via_stack 2 4 [expr {-$xa}] $fp(y_star0) $xa $fp(y_star1)
    paint_rect m4 [expr {-$xp}] $fp(y_star0) $xp $ytop
    # Onto the vss sheet over the whole width of the spine.
    paint_via_stack 4 5 [expr {-$xp}] [expr {$fp(y_r1) + $fp(p1) + 0.7}] $xp $ytop
    # The trunk down to the Rs pair.
    paint_rect m4 -1.5 [expr {$fp(y_rs) - 0.4}] 1.5 $fp(y_star0)
}

proc wire_slice {} {
    foreach s {-1 1} {
        wire_outputs $s
        wire_gate_bias $s
        wire_cascode_gates $s
        wire_gate_straps $s
    }
    wire_bias_line
    wire_vss_star
}

proc label_slice {} {
    global fp rf
    set ym [expr {($fp(bus_y0) + $fp(bus_y1)) / 2.0}]
    label_port vdd m3 [expr {-$fp(X) + 0.6}] $fp(y_rr2) 1
    label_port vss m2 0 [expr {($fp(y_star0) + $fp(y_star1)) / 2.0}] 2
    set xs_pin [expr {$fp(x_rs) + [measure_res_end $::rs_l]}]
    set xtap [expr {$fp(x_c1) + $fp(p1) - 0.8}]
    label_port rfinp m5 [expr {-$xs_pin}] $fp(y_rs) 3
    label_port rfinn m5 $xs_pin $fp(y_rs) 4
    label_port inp m3 [expr {-$fp(x_go)}] $fp(y1c) 5
    label_port inn m3 $fp(x_go) $fp(y1c) 6
    label_port inc m2 [expr {$fp(x_vb) - 2 * [measure_res_end $::rcm_l]}] $fp(y_cm) 7
    label_port outp m2 [expr {-$fp(xs)}] $ym 8
    label_port outn m2 $fp(xs) $ym 9
    label_port rfp m5 [expr {-$xtap}] [expr {$fp(y_rf_tap) + 0.5}] 10
    label_port rfn m5 $xtap [expr {$fp(y_rf_tap) + 0.5}] 11
    set k 12
    foreach net {trim0 trim1 trim2 trim3} {
        label_port $net m2 {*}$rf(port,$net) $k
        incr k
    }
    label_net ibias m2 0 [expr {$fp(y_ibias) - 0.3}]
    # Inner nets of the stacks: the x plates between M1 and M3, and the cascode gates' runs
    set yx [expr {$fp(y1c) + $fp(h1) + $fp(row_gap) / 2.0}]
    label_net x1 m2 [expr {-$fp(xs)}] $yx
    label_net x2 m2 $fp(xs) $yx
    label_net c1 m3 [expr {-$fp(x_cs)}] $fp(y3c)
    label_net c2 m3 $fp(x_cs) $fp(y3c)
}

# iout from the reference's output mirror down the axis on Metal3 onto the replica's ibias plate
proc wire_reference {} {
    global fp rf
    set ytop [expr {([lindex $rf(mirror_iout) 0] + [lindex $rf(mirror_iout) 1]) / 2.0}]
    paint_wire m3 0.6 0 $ytop 0 [expr {$fp(y_ibias) - 0.3}]
    paint_rect via2 -0.3 [expr {$fp(y_ibias) - 0.6}] 0.3 $fp(y_ibias)
}

proc build_driver_slice {} {
    global fp root
    draw_core_devices
    draw_replica_devices
    draw_io_devices
    draw_ref_devices
    plan_slice
    plan_ref
    build_replica
    build_drv_core
    build_drv_io
    build_bias_ref
    start_cell driver_slice
    foreach cell {drv_core replica drv_io bias_ref} {
        place_cell $cell 0 0
    }
    wire_slice
    wire_reference
    label_slice
    select top cell
    puts "driver_slice bounding box: [box values] um"
    file mkdir $root/build/gds
    gds write $root/build/gds/driver_slice.gds
}

build_driver_slice
quit -noprompt
