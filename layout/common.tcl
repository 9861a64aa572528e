# Helpers shared by the cell scripts of the driver slice.
# Every length is in um. Every cell is drawn in the slice's own frame: x = 0 is the axis of
# symmetry, y = 0 the bottom edge of the substrate guard ring. The top cell places each subcell
# at the origin, so a point means the same in every cell and wires need no transforms.

# Metal stack by level; level 6 is TopMetal1, the MIM top plate.
set ::metal_of {1 m1 2 m2 3 m3 4 m4 5 m5 6 m6}
set ::via_of {1 via1 2 via2 3 via3 4 via4 5 via5}

proc set_box {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc paint_rect {layer x1 y1 x2 y2} {
    set_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A wire from (x1, y1) to (x2, y2) on one layer, w wide; only horizontal or vertical runs.
proc paint_wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    paint_rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# A via stack from metal level lo to level hi over the rectangle. Each cut level gets the metal
# surround that the kit's Magic rules ask (0.05 um up to Via4; TopVia1 needs 0.32 um of TopMetal1
# and TopMetal1 is at least 1.64 um wide), so callers only give the landing area, corners in
# either order (a mirrored side gives them swapped).
proc paint_via_stack {lo hi xa ya xb yb} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    for {set k $lo} {$k < $hi} {incr k} {
        if {$k == 5} {
            set cx [expr {($x1 + $x2) / 2.0}]
            set cy [expr {($y1 + $y2) / 2.0}]
            set hx [expr {max(0.31, ($x2 - $x1) / 2.0 - 0.32)}]
            set hy [expr {max(0.31, ($y2 - $y1) / 2.0 - 0.32)}]
            paint_rect via5 [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]
            paint_rect m5 [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]
            set mx [expr {max(0.82, $hx + 0.32)}]
            set my [expr {max(0.82, $hy + 0.32)}]
            paint_rect m6 [expr {$cx - $mx}] [expr {$cy - $my}] [expr {$cx + $mx}] [expr {$cy + $my}]
        } else {
            paint_rect [dict get $::via_of $k] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] \
                [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
        }
    }
    for {set k $lo} {$k <= $hi && $k <= 5} {incr k} {
        paint_rect [dict get $::metal_of $k] $x1 $y1 $x2 $y2
    }
}

# A square via stack of side s centred on (x, y).
proc paint_via_at {lo hi x y {s 0.8}} {
    set h [expr {$s / 2.0}]
    paint_via_stack $lo $hi [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A device drawn by the kit's generator into a cell of its own, so that the slice can place it,
# mirror it and rotate it. Returns the cell's bounding box {x1 y1 x2 y2} around the device's
# own origin, which the generator puts at the device's centre.
proc draw_device_cell {cell device params} {
    load $cell
    select top cell
    erase *
    box values 0 0 0 0
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $params]
    select top cell
    set bb [box values]
    select clear
    return $bb
}

# Places cell with its origin at (x, y); orient is Magic's ("0", "90", "h", ...).
proc place_cell {cell x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

# Starts an empty cell to draw in.
proc start_cell {cell} {
    load $cell
    select top cell
    erase *
    select clear
    box values 0 0 0 0
}

# A port label on metal: the name exactly as the schematic spells it.
proc label_port {name layer x y {index 0}} {
    set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# A label that names an inner net, for the benches' probes; no port.
proc label_net {name layer x y} {
    set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select clear
}

# Generator settings of every nmos here: no port labels (the slice labels its own ports), one
# gate ring per device, no guard ring of its own (one ring surrounds the whole nmos group), no
# gate vias, and drain and source vias on opposite halves of the fingers: Metal2 plates then
# strap drains across the top half and sources across the bottom half without crossing.
# A short finger takes a smaller share, so that its two plates keep the Metal2 spacing.
set ::stub_cov 40
proc list_mos_params {wf l nf {cov 0}} {
    if {$cov == 0} {
        set cov $::stub_cov
    }
    return [list w $wf l $l nf $nf doports 0 conn_gates 1 gate_ring 1 guard 0 \
        viasrc +$cov viadrn -$cov viagate 0]
}

# Half the diffusion width of nf fingers; the pitch follows from the kit's rules in the
# generator (0.19 um gate to contact centre, 0.16 um contacts, 0.07 um surround).
proc measure_diff_half {nf l} {
    return [expr {(($nf - 1) * ($l + 0.38) + $l + 0.68) / 2.0}]
}

# Distance from a finger's centre line to the inner edge of its Metal2 via stubs, which the
# generator draws from the contact's end over stub_cov % of its height.
proc measure_stub_inner {wf {cov 0}} {
    if {$cov == 0} {
        set cov $::stub_cov
    }
    set cvw [expr {$wf - 0.15}]
    return [expr {($cvw - 0.2) / 2.0 - $cvw * $cov / 100.0 - 0.045}]
}

# Ends of a straight rppd drawn by the generator: contact centre from the body's centre.
proc measure_res_end {l} {
    return [expr {$l / 2.0 + 0.28}]
}

# Finger pitch of a device whose fingers share their contacts (gate to contact centre 0.19 um).
proc measure_pitch {l} {
    return [expr {$l + 0.38}]
}

# Centre of contact column i (0 to nf) of an nf-finger device, from the device's centre.
# Column 0 is the generator's first drain; even columns take the drain vias, odd ones the source vias.
proc measure_column_x {nf l i} {
    return [expr {($i - $nf / 2.0) * [measure_pitch $l]}]
}

# Gate pads of a device drawn with viagate: the Metal2 over the poly contacts above and below
# the fingers, as {half_length inner outer}, the last two measured from the device's centre line.
proc measure_gate_pad {wf l} {
    return [list [expr {($l - 0.22) / 2.0}] [expr {$wf / 2.0 + 0.075}] [expr {$wf / 2.0 + 0.365}]]
}

# Ring diffusion of the kit's guard rings, 0.3 um wide, widened to 0.5 um: its thick-oxide
# marker is under TGO.f wherever no device's marker merges with it (drv_core's ring does the same).
proc paint_ring_diffusion {type x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        paint_rect $type $a [expr {$b - 0.25}] $c [expr {$d + 0.25}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paint_rect $type [expr {$a - 0.25}] $b [expr {$c + 0.25}] $d
    }
}

# A substrate ring, p+ tap with contacts to Metal1, whose contacts run on the rectangle's edges.
proc draw_sub_ring {x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    sg13g2::hvsubconn_guard_draw
    paint_ring_diffusion hvpsd $x1 $y1 $x2 $y2
}

# An nwell ring, n+ tap with contacts to Metal1 on the rectangle's edges, in an nwell over the
# whole rectangle. The kit's nwell reaches 0.77 um past the contacts, 0.52 um past the widened
# diffusion, where NW.e1 asks 0.62 um: it goes 0.9 um past the contacts here.
proc draw_well_ring {x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    sg13g2::hvnwell_draw
    paint_ring_diffusion hvnsd $x1 $y1 $x2 $y2
    paint_rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
}

# A tie drawn as a side of a ring: diffusion over the rectangle, which is 0.5 um across, and
# contacts to Metal1 along its middle. kind well is an nwell tie inside draw_well_ring's well,
# kind substrate a p+ tie as draw_sub_ring's.
proc draw_tie {kind x1 y1 x2 y2} {
    set diffusion [dict get {well hvnsd substrate hvpsd} $kind]
    set contact [dict get {well hvnsc substrate hvpsc} $kind]
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {abs($x2 - $x1) < abs($y2 - $y1)} {
        paint_rect m1 [expr {$xm - 0.08}] $y1 [expr {$xm + 0.08}] $y2
        paint_rect $contact [expr {$xm - 0.08}] [expr {min($y1, $y2) + 0.3}] [expr {$xm + 0.08}] \
            [expr {max($y1, $y2) - 0.3}]
    } else {
        paint_rect m1 $x1 [expr {$ym - 0.08}] $x2 [expr {$ym + 0.08}]
        paint_rect $contact [expr {min($x1, $x2) + 0.3}] [expr {$ym - 0.08}] [expr {max($x1, $x2) - 0.3}] \
            [expr {$ym + 0.08}]
    }
    paint_rect $diffusion $x1 $y1 $x2 $y2
}

# Two devices in one diffusion: dev2 placed dx to the right of dev1, sharing dev1's right contact,
# flattened into one cell so that the contact is drawn once.
proc draw_pair_cell {cell dev1 dev2 dx} {
    start_cell ${cell}_parts
    place_cell $dev1 0 0
    place_cell $dev2 $dx 0
    select top cell
    flatten $cell
    select clear
}
