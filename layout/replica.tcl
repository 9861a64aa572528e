# replica: MR, fingers of M1's width and length, diode-connected (cells/replica.spice).
# It sits on the axis in M1's row, inside the same guard ring, with the same gate ring and
# contact style as M1, so that it sees what M1 and M2 see and tracks them.

proc draw_replica_devices {} {
    global fp
    set bb [draw_device_cell dev_mr sg13_hv_nmos [list_mos_params $::m1_wf $::m1_l $::rep_nf]]
    set fp(wr) [lindex $bb 2]
    set fp(dr) [measure_diff_half $::rep_nf $::m1_l]
    set fp(stub_in_r) [measure_stub_inner $::m1_wf]
}

# Sources (lower stubs) down to the vss bus, drains (upper stubs) to the gate ring's west side:
# the diode connection. ibias leaves on Metal3 beside the axis (the vss star is on it) down
# to the Rb pair.
proc build_replica {} {
    global fp
    start_cell replica
    place_cell dev_mr 0 $fp(y1c)
    set dr $fp(dr)
    set yi $fp(y_ib)
    paint_rect m2 [expr {-$dr}] $fp(bus_vss_bot) $dr [expr {$fp(y1c) - $fp(stub_in_r)}]
    paint_rect m2 [expr {-$dr}] [expr {$fp(y1c) + $fp(stub_in_r)}] $dr [expr {$yi + 0.3}]
    paint_rect m1 [expr {-$fp(wr) - 0.6}] [expr {$yi - 0.3}] [expr {-$fp(wr) + 0.1}] [expr {$yi + 0.3}]
    paint_via_stack 1 2 [expr {-$fp(wr) - 0.6}] [expr {$yi - 0.3}] [expr {-$fp(wr)}] [expr {$yi + 0.3}]
    paint_rect m2 [expr {$fp(x_ib) - 0.3}] [expr {$yi - 0.3}] $dr [expr {$yi + 0.3}]
    paint_via_at 2 3 $fp(x_ib) $yi 0.6
}
