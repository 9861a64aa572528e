# bias_ref: the bias reference above the slice, from cells/bias_sizes.tcl

# Output mirror

# MM and MO share one diffusion with a dummy finger at each end. Every drain contact serves two
# fingers of one device, so the row is a string of drain pairs, MM's in its middle, or half a
# pair left of it where MO leaves an odd number of pairs to share out. The gates have their
# contacts on top only, so that the source plate runs down past them onto the ring.
proc draw_mirror_devices {} {
    global rf
    set pairs [expr {($::bias::master_nf + $::bias::out_nf) / 2}]
    set master [expr {$::bias::master_nf / 2}]
    require_fit [expr {$::bias::master_nf % 2 == 0 && $::bias::out_nf % 2 == 0}] \
        "MM and MO need even finger counts, two fingers to a drain"
    set nf [expr {$::bias::master_nf + $::bias::out_nf + 2}]
    set bb [draw_device_cell ref_mirror sg13_hv_pmos [list w $::bias::out_wf l $::bias::out_l nf $nf doports 0 \
        gate_ring 0 conn_gates 0 guard 0 botc 0 viasrc +40 viadrn -40 viagate 100]]
    set rf(ref_mirror,style) mirror
    # Without the lower contacts the generator centres the fingers this far below the cell's origin
    set rf(ref_mirror,dy) [expr {-([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    measure_row_device ref_mirror $::bias::out_wf $::bias::out_l $nf
    set rf(ref_mirror,stub) [measure_stub_inner $::bias::out_wf]
    lassign [measure_gate_pad $::bias::out_wf $::bias::out_l] pad_half pad_in pad_out
    set rf(ref_mirror,top) [expr {$pad_out + 0.3}]
    set first [expr {($pairs - $master) / 2}]
    set rf(mirror_master) {}
    set map {}
    for {set p 0} {$p < $pairs} {incr p} {
        if {$p >= $first && $p < $first + $master} {
            lappend rf(mirror_master) $p
            append map M
        } else {
            append map O
        }
    }
    puts "bias_ref: output mirror drains D $map D"
}

# The mirror at (xc, yc) on the axis: its row gives the source plate. The dummies' end contacts
# and gate pads go onto that plate; the iout and master buses run over the drains, master over
# the gate pads too, and iout leaves down the axis.
proc draw_mirror {xc yc} {
    global rf
    require_fit [expr {abs($xc) < 0.01}] "the output mirror is off the axis"
    set nf $rf(ref_mirror,nf)
    set l $::bias::out_l
    lassign [measure_gate_pad $::bias::out_wf $l] pad_half pad_in pad_out
    set stub_in $rf(ref_mirror,stub)
    set stub_out [expr {$::bias::out_wf / 2.0 - 0.4}]
    set end [measure_column_x $nf $l $nf]
    set pitch [measure_pitch $l]
    set middle [expr {($stub_in + $stub_out) / 2.0}]

    foreach s {-1 1} {
        set xr [expr {$s * $end}]
        set xf [expr {$s * ($end - $pitch / 2.0)}]
        paint_rect m2 [expr {$xr - 0.1}] [expr {$yc - $stub_out}] [expr {$xr + 0.1}] [expr {$yc + $pad_out}]
        paint_rect m2 [expr {min($xr - 0.1, $xf - $pad_half)}] [expr {$yc + $pad_in}] \
            [expr {max($xr + 0.1, $xf + $pad_half)}] [expr {$yc + $pad_out}]
    }

    set xa [expr {-$end + 1.5 * $pitch - $pad_half}]
    set rf(mirror_iout) [list [expr {$yc + $stub_in + 0.06}] [expr {$yc + $middle - 0.2}]]
    set rf(mirror_bus) [list [expr {$yc + $middle + 0.2}] [expr {$yc + $pad_out}]]
    paint_rect m3 $xa [lindex $rf(mirror_iout) 0] [expr {-$xa}] [lindex $rf(mirror_iout) 1]
    paint_rect m3 $xa [lindex $rf(mirror_bus) 0] [expr {-$xa}] [lindex $rf(mirror_bus) 1]
    for {set f 1} {$f < $nf - 1} {incr f} {
        set xf [expr {-$end + ($f + 0.5) * $pitch}]
        paint_rect via2 [expr {$xf - $pad_half}] [expr {$yc + $pad_in}] [expr {$xf + $pad_half}] [expr {$yc + $pad_out}]
    }
    set pairs [expr {($nf - 2) / 2}]
    for {set p 0} {$p < $pairs} {incr p} {
        set x [expr {-$end + (2 * $p + 2) * $pitch}]
        if {$p in $rf(mirror_master)} {
            paint_rect via2 [expr {$x - 0.1}] [expr {$yc + $middle + 0.3}] [expr {$x + 0.1}] [expr {$yc + $stub_out}]
        } else {
            paint_rect via2 [expr {$x - 0.1}] [expr {$yc + $stub_in + 0.1}] [expr {$x + 0.1}] [expr {$yc + $middle - 0.3}]
        }
    }
    require_fit [expr {abs($rf(column,master)) + 0.5 < -$xa}] "the master column misses the mirror's bus"
    tie_column master [expr {([lindex $rf(mirror_bus) 0] + [lindex $rf(mirror_bus) 1]) / 2.0}]
}

# Sum and trim

# Each group is one device: a switched group is its unit device with its switch beside it in one
# diffusion, the contact between them the group's node; MS and the dummies are the unit device
# alone. MS and the base group MT stand in trim_segments rows, a segment in each. The groups stand
# in rows of two, the right column the left one's mirror image, switches facing each other across
# the master line; from the bottom, a dummy and MT0, MT2 and MT3, the segments of MT and MS, MT1
# and a dummy.
proc draw_trim_devices {} {
    global rf
    require_fit [expr {$::bias::unit_w == $::bias::switch_w}] "a trim group and its switch need one width"
    set rf(trim_rows) [concat {{dummy bit0} {bit2 bit3}} [lrepeat $::bias::trim_segments {unit sum}] \
        {{bit1 dummy}}]
    set rf(trim_contact) [expr {$::bias::unit_l / 2.0 + 0.19}]
    set rf(trim_switch) [expr {$rf(trim_contact) + 0.19 + $::bias::switch_l / 2.0}]
    set rf(trim_drain) [expr {$rf(trim_switch) + $::bias::switch_l / 2.0 + 0.19}]
    set base [list l $::bias::unit_l nf 1 doports 0 gate_ring 0 guard 0 viagate 100]
    foreach kind {dummy sum unit bit0 bit1 bit2 bit3} {
        set w [trim_width $kind]
        switch $kind {
            dummy {draw_device_cell ref_t_$kind sg13_hv_nmos [concat $base w $w viadrn 100 viasrc 100]}
            sum {draw_device_cell ref_t_$kind sg13_hv_nmos [concat $base w $w viadrn 0 viasrc 100]}
            default {
                draw_device_cell ref_tu_$kind sg13_hv_nmos [concat $base w $w viadrn 0 viasrc 0]
                draw_device_cell ref_tw_$kind sg13_hv_nmos [list w $w l $::bias::switch_l nf 1 doports 0 \
                    gate_ring 0 guard 0 viagate 100 viadrn 0 viasrc 0]
                draw_pair_cell ref_t_$kind ref_tu_$kind ref_tw_$kind $rf(trim_switch)
            }
        }
    }
    puts "bias_ref: trim rows from the bottom: [join $rf(trim_rows) { | }]"
}

proc trim_width {kind} {
    switch -glob $kind {
        dummy {return $::bias::trim_dummy_w}
        sum {return [expr {double($::bias::sum_units) * $::bias::unit_w / $::bias::trim_segments}]}
        unit {return [expr {double($::bias::trim_base) * $::bias::unit_w / $::bias::trim_segments}]}
        bit* {return [expr {(1 << [string index $kind end]) * $::bias::unit_w}]}
    }
}

# The block about the axis: the master contacts trim_gap off it, rows 2 um apart, their centres
# from the block's centre line in trim_y. sum's and master's columns run near the axis.
proc plan_trim_block {} {
    global rf
    set rf(trim_gap) 3.0
    set rf(trim_unit) [expr {$rf(trim_gap) + $rf(trim_drain)}]
    set y 0.0
    set ys {}
    set rf(trim_h) {}
    foreach row $rf(trim_rows) {
        set h [expr {max([trim_width [lindex $row 0]], [trim_width [lindex $row 1]]) / 2.0 + 0.37}]
        lappend ys [expr {$y + $h}]
        lappend rf(trim_h) $h
        set y [expr {$y + 2 * $h + 2.0}]
    }
    set half [expr {($y - 2.0) / 2.0}]
    set rf(trim_y) [lmap v $ys {expr {$v - $half}}]
    set rf(row,trim,up) [expr {$half + 0.8}]
    set rf(row,trim,down) [expr {$half + 0.8}]
    set rf(row,trim,right) [expr {$rf(trim_unit) + $::bias::unit_l / 2.0 + 0.34}]
    set rf(row,trim,left) [expr {-$rf(row,trim,right)}]
    set rf(column,master) 0.0
    set rf(column,sum) 1.5
}

# Outer contacts onto the ring's sides, vss; the switches' drains onto the master line on Metal1
# on the axis; in each column the facing gate pads of the unit devices joined on Metal2, and the
# columns joined on Metal3 under the lowest segments of MT and MS, with MS's drains, sum. The
# switches' pads are lengthened outward to Metal2's area; trim0 to trim3 take the lower ones.
proc draw_trim_block {group yc} {
    global rf
    set pad [expr {($::bias::unit_l - 0.22) / 2.0}]
    set switched {}
    foreach row $rf(trim_rows) yr $rf(trim_y) {
        foreach kind $row s {-1 1} {
            set y [expr {$yc + $yr}]
            set h [expr {[trim_width $kind] / 2.0}]
            set xu [expr {$s * $rf(trim_unit)}]
            place_cell ref_t_$kind $xu $y [expr {$s < 0 ? "0" : "h"}]
            set xr $rf(ring,$group,[expr {$s < 0 ? "x0" : "x1"}])
            paint_rect m1 [expr {$xu + $s * $rf(trim_contact)}] [expr {$y - 0.3}] $xr [expr {$y + 0.3}]
            switch $kind {
                dummy {
                    paint_rect m2 [expr {$xu - $rf(trim_contact) - 0.1}] [expr {$y + $h - 0.6}] \
                        [expr {$xu + $rf(trim_contact) + 0.1}] [expr {$y + $h + 0.365}]
                }
                sum {
                    set xi [expr {$xu - $s * $rf(trim_contact)}]
                    paint_rect m2 [expr {$xi - $s * 0.1}] [expr {$y + $h - 0.6}] [expr {$xi + $s * 1.0}] \
                        [expr {$y + $h + 0.365}]
                }
                default {
                    lappend switched $y
                    paint_rect m1 [expr {$s * $rf(trim_gap)}] [expr {$y - 0.3}] 0 [expr {$y + 0.3}]
                    set xw [expr {$xu - $s * $rf(trim_switch)}]
                    foreach e {-1 1} {
                        paint_rect m2 [expr {$xw - 0.19}] [expr {$y + $e * ($h + 0.075)}] [expr {$xw + 0.19}] \
                            [expr {$y + $e * ($h + 0.665)}]
                    }
                    if {$kind eq "unit"} {
                        set yv [expr {$y + $h + 0.375}]
                        paint_via_stack 2 3 [expr {$xw - 0.19}] [expr {$yv - 0.3}] [expr {$xw + 0.41}] \
                            [expr {$yv + 0.3}]
                        paint_rect m3 [expr {$xw - 0.19}] [expr {$yv - 0.3}] $rf(column,vdd) [expr {$yv + 0.3}]
                        tie_column vdd $yv
                    } else {
                        set rf(port,trim[string index $kind end]) [list $xw [expr {$y - $h - 0.37}]]
                    }
                }
            }
        }
    }

    # sum within each column, then across under the lowest segments of MT and MS
    foreach s {-1 1} {
        set xu [expr {$s * $rf(trim_unit)}]
        set column [expr {$s < 0 ? 0 : 1}]
        foreach below [lrange $rf(trim_rows) 0 end-1] above [lrange $rf(trim_rows) 1 end] \
                y0 [lrange $rf(trim_y) 0 end-1] y1 [lrange $rf(trim_y) 1 end] {
            set lower [lindex $below $column]
            set upper [lindex $above $column]
            if {"dummy" ni [list $lower $upper]} {
                set top [expr {$yc + $y0 + [trim_width $lower] / 2.0 + 0.075}]
                set bottom [expr {$yc + $y1 - [trim_width $upper] / 2.0 - 0.075}]
                paint_rect m2 [expr {$xu - $pad}] $top [expr {$xu + $pad}] $bottom
            }
        }
    }
    set k [lsearch -index 0 $rf(trim_rows) unit]
    set y [expr {$yc + [lindex $rf(trim_y) $k] - [lindex $rf(trim_h) $k] - 1.0}]
    set x [expr {$rf(trim_unit) - $pad}]
    paint_rect m3 [expr {-$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.3}]
    foreach s {-1 1} {
        paint_rect via2 [expr {$s * ($x + 0.2)}] [expr {$y - 0.2}] [expr {$s * ($x + 0.6)}] [expr {$y + 0.2}]
    }
    tie_column sum $y

    # Master line, and its column from its lower end
    set y0 [tcl::mathfunc::min {*}$switched]
    paint_wire m1 0.6 0 $y0 0 [tcl::mathfunc::max {*}$switched]
    paint_via_stack 1 4 -0.3 [expr {$y0 - 0.3}] 0.3 [expr {$y0 + 0.3}]
    lappend rf(points,master) $y0

    # A substrate tie along each gap between rows, from the ring's sides to short of the master line
    foreach y1 [lrange $rf(trim_y) 0 end-1] h1 [lrange $rf(trim_h) 0 end-1] \
            y2 [lrange $rf(trim_y) 1 end] h2 [lrange $rf(trim_h) 1 end] {
        set y [expr {$yc + ($y1 + $h1 + $y2 - $h2) / 2.0}]
        draw_tie substrate $rf(ring,$group,x0) [expr {$y - 0.25}] -0.6 [expr {$y + 0.25}]
        draw_tie substrate 0.6 [expr {$y - 0.25}] $rf(ring,$group,x1) [expr {$y + 0.25}]
    }
}

# Rows of devices

# A device of the rows with the slice's settings, and its measures. A device's pins are two
# plates, sources over the lower stubs and drains over the upper ones; a narrow device (under
# 2 um) has its contacts' columns instead, whose stubs would overlap.
proc draw_row_device {cell device w l nf} {
    global rf
    if {$w < 2.0} {
        set params [dict merge [list_mos_params $w $l $nf] {viasrc 100 viadrn 100}]
        set rf($cell,style) narrow
    } else {
        set params [list_mos_params $w $l $nf]
        set rf($cell,style) plates
        set rf($cell,stub) [measure_stub_inner $w]
    }
    draw_device_cell $cell $device $params
    measure_row_device $cell $w $l $nf
}

# Fingers in series: the end contacts are the pins, the inner ones the nodes between fingers
proc draw_row_stack {cell device w l nf} {
    global rf
    draw_device_cell $cell $device [dict merge [list_mos_params $w $l $nf] {viasrc 0 viadrn 0}]
    set rf($cell,style) stack
    measure_row_device $cell $w $l $nf
}

# A strip: a wide device turned along its row, drains' stubs at its left end and sources' at its
# right end, across all the contact rows
proc draw_row_strip {cell device w l nf} {
    global rf
    draw_device_cell $cell $device [list_mos_params $w $l $nf]
    set rf($cell,style) strip
    set rf($cell,nf) $nf
    set rf($cell,half) [expr {$w / 2.0}]
    set rf($cell,edge) [expr {$w / 2.0 + 0.37}]
    set rf($cell,top) [expr {[measure_diff_half $nf $l] + 0.34}]
    set rf($cell,stub) [measure_stub_inner $w]
    set rf($cell,rows) [expr {[measure_column_x $nf $l $nf] + 0.1}]
}

proc measure_row_device {cell w l nf} {
    global rf
    set rf($cell,l) $l
    set rf($cell,nf) $nf
    set rf($cell,half) [measure_diff_half $nf $l]
    set rf($cell,edge) [expr {$rf($cell,half) + 0.34}]
    set rf($cell,top) [expr {$w / 2.0 + 0.3}]
}

# MN2's fingers in two halves, one on each side of MN1
proc draw_row_devices {} {
    set mn2_nf [expr {$::bias::ref_k * $::bias::mn1_nf}]
    require_fit [expr {$mn2_nf % 2 == 0}] "MN2 needs an even finger count, half on each side of MN1"
    draw_row_device ref_mn1 sg13_hv_nmos $::bias::ref_wf $::bias::mn1_l $::bias::mn1_nf
    draw_row_device ref_mn2 sg13_hv_nmos $::bias::ref_wf $::bias::mn1_l [expr {$mn2_nf / 2}]
    draw_row_device ref_mn1c sg13_hv_nmos $::bias::ref_wf $::bias::mnc_l $::bias::mn1_nf
    draw_row_device ref_mn2c sg13_hv_nmos $::bias::ref_wf $::bias::mnc_l $mn2_nf
    draw_row_device ref_st sg13_hv_nmos $::bias::st_w $::bias::st_l 1
    draw_row_device ref_mb sg13_hv_nmos $::bias::ref_wf $::bias::mn1_l $::bias::mb_nf
    draw_row_device ref_sd sg13_hv_nmos $::bias::ref_wf $::bias::mn1_l $::bias::sd_nf
    draw_row_strip ref_ln sg13_hv_nmos $::bias::leak_w $::bias::leak_l $::bias::leak_nf
    draw_row_device ref_mp sg13_hv_pmos $::bias::ref_wf $::bias::mp_l $::bias::mp_nf
    draw_row_device ref_mc sg13_hv_pmos $::bias::mc_wf $::bias::mp_l 1
    draw_row_device ref_mh sg13_hv_pmos $::bias::ref_wf $::bias::ct_l $::bias::mh_nf
    draw_row_device ref_ma sg13_hv_pmos $::bias::ref_wf $::bias::ct_l $::bias::ma_nf
    draw_row_device ref_mf sg13_hv_pmos $::bias::mf_wf $::bias::ct_l 1
    draw_row_strip ref_lp sg13_hv_pmos $::bias::leak_w $::bias::leak_l $::bias::leak_nf
    draw_row_stack ref_su sg13_hv_pmos $::bias::su_w $::bias::su_l $::bias::su_count
}

# Width of devices side by side
proc row_width {devices} {
    global rf
    set w [expr {-$rf(gap)}]
    foreach device $devices {
        set w [expr {$w + 2 * $rf([lindex $device 0],edge) + $rf(gap)}]
    }
    return $w
}

# Rows from the bottom, each {name group kind orient x devices}, a device {cell source gate
# drain}: p1 with the output mirror on the axis, LP, the start-up stack at the left; the core's
# row, MN2's halves either side of MN1, then LN and the trim block. Source and drain may be named
# either way round: MN1C, MN2C and ST put ncas and pgate below the core's row, mid and ngate above.
proc plan_row_list {} {
    global rf
    set left {{ref_mp vdd pgate ncas} {ref_mp vdd pgate pgate} {ref_mc vdd pgate sum}}
    set right {{ref_mh vdd pgate ctop} {ref_ma ctop cgate cdrain} {ref_mf cgate cdrain sum}}
    set x [expr {-$rf(ref_mirror,edge) - $rf(gap) - [row_width $left]}]
    set rows [list [list p1 p pmos 0 $x [concat $left {{ref_mirror vdd master iout}} $right]]]
    set strip {{ref_lp vdd vdd pgate}}
    lappend rows [list lp p pmos v [expr {-[row_width $strip] / 2.0}] $strip]
    lappend rows [list su p pmos v [expr {-$rf(X) + 4.0}] {{ref_su vdd vss sense}}]
    set core {{ref_mn2 degen ngate mid} {ref_mn1 vss ngate ngate} {ref_mn2 degen ngate mid}
        {ref_mb vss ngate cdrain} {ref_sd vss ngate sense} {ref_mn1c ncas ncas ngate}
        {ref_mn2c pgate ncas mid}}
    # The start-up device ST at the row's right end
    lappend core {ref_st pgate sense ncas}
    lappend rows [list n1 n nmos 0 [expr {-[row_width $core] / 2.0}] $core]
    set strip {{ref_ln vss vss ngate}}
    lappend rows [list ln n nmos v [expr {-[row_width $strip] / 2.0}] $strip]
    lappend rows [list trim n nmos 0 0 {}]
    set rf(rows) $rows
}

# Pins {net dir xa xb from}: Metal2 from 'from' off the row's centre line away from the row,
# up (dir 1) or down (-1). Sources go down, drains and gates up, the other way in a row drawn
# upside down. The gate's pin runs beside the device's right side from a pad on its gate ring.
# The mirror's only pin is its source plate, a strip's its drains' plate.
proc device_pins {cell nets xc orient} {
    global rf
    lassign $nets source gate drain
    set sdir [expr {$orient eq "v" ? 1 : -1}]
    set ddir [expr {-$sdir}]
    set pins {}
    switch $rf($cell,style) {
        plates {
            set h $rf($cell,half)
            lappend pins [list $source $sdir [expr {$xc - $h}] [expr {$xc + $h}] $rf($cell,stub)]
            lappend pins [list $drain $ddir [expr {$xc - $h}] [expr {$xc + $h}] $rf($cell,stub)]
        }
        narrow {
            set e [expr {$rf($cell,l) / 2.0 + 0.19}]
            lappend pins [list $source $sdir [expr {$xc + $e - 0.1}] [expr {$xc + $e + 0.1}] 0.0]
            lappend pins [list $drain $ddir [expr {$xc - $e - 0.1}] [expr {$xc - $e + 0.1}] 0.0]
        }
        stack {
            set e [measure_column_x $rf($cell,nf) $rf($cell,l) $rf($cell,nf)]
            lappend pins [list $source $sdir [expr {$xc + $e - 0.1}] [expr {$xc + $e + 0.1}] -0.15]
            lappend pins [list $drain $ddir [expr {$xc - $e - 0.1}] [expr {$xc - $e + 0.1}] -0.15]
        }
        mirror {
            set h $rf($cell,half)
            return [list [list $source $sdir [expr {$xc - $h}] [expr {$xc + $h}] $rf($cell,stub)]]
        }
        strip {
            return [list [list $drain $ddir [expr {$xc - $rf($cell,half) + 0.13}] [expr {$xc - $rf($cell,stub)}] \
                [expr {-$rf($cell,rows)}]]]
        }
    }
    set x [expr {$xc + $rf($cell,edge) + 0.35}]
    lappend pins [list $gate $ddir $x [expr {$x + 0.6}] 0.0]
    return $pins
}

# Devices left to right; from the bottom, the rows and the channels between them. A channel has
# a part for the pins of the row below and one for the row above, each with a Metal3 track for
# each of its nets. The first row of a group takes its ring's net straight down onto the ring,
# and the last one up; between groups the channel holds their rings.
proc plan_rows {} {
    global rf
    set rf(groups) {}
    foreach row $rf(rows) {
        lassign $row name group kind
        if {$group ni $rf(groups)} {
            lappend rf(groups) $group
            set rf(ring,$group,kind) $kind
            set rf(ring,$group,first) $name
        }
        set rf(ring,$group,last) $name
    }
    foreach row $rf(rows) {
        lassign $row name group kind orient x devices
        set net [expr {$kind eq "nmos" ? "vss" : "vdd"}]
        set rf(row,$name,ring,-1) [expr {$rf(ring,$group,first) eq $name ? $net : ""}]
        set rf(row,$name,ring,1) [expr {$rf(ring,$group,last) eq $name ? $net : ""}]
        set rf(part,$name,1) {}
        set rf(part,$name,-1) {}
        if {$name eq "trim"} {
            plan_trim_block
            continue
        }
        set rf(row,$name,left) $x
        set placed {}
        set top 0
        foreach device $devices {
            set cell [lindex $device 0]
            set xc [expr {$x + $rf($cell,edge)}]
            lappend placed [list $cell [lrange $device 1 3] $xc]
            set x [expr {$xc + $rf($cell,edge) + $rf(gap)}]
            set top [expr {max($top, $rf($cell,top))}]
        }
        set rf(row,$name,placed) $placed
        set rf(row,$name,right) [expr {$x - $rf(gap)}]
        set rf(row,$name,up) $top
        set rf(row,$name,down) $top
        foreach p $placed {
            lassign $p cell nets xc
            foreach pin [device_pins $cell $nets $xc $orient] {
                lassign $pin net dir
                if {$net ne $rf(row,$name,ring,$dir) && $net ni $rf(part,$name,$dir)} {
                    lappend rf(part,$name,$dir) $net
                }
            }
        }
    }

    # Heights; an nmos ring and an nwell ring keep 2.4 um between their centre lines
    set y $rf(stack_y)
    set prev ""
    foreach row $rf(rows) {
        lassign $row name group
        if {$prev eq ""} {
            set rf(ring,$group,y1) [expr {$y + 0.8}]
            set y [expr {$y + 1.6}]
        } else {
            lassign $prev pname pgroup
            set y [expr {$y + [part_height $rf(part,$pname,1)]}]
            if {$pgroup eq $group} {
                set y [expr {$y + 0.6}]
            } else {
                set rf(ring,$pgroup,y2) [expr {$y + 0.8}]
                set rf(ring,$group,y1) [expr {$y + 3.2}]
                set y [expr {$y + 4.0}]
            }
        }
        set y [expr {$y + [part_height $rf(part,$name,-1)] + $rf(row,$name,down)}]
        set rf(row,$name,y) $y
        set y [expr {$y + $rf(row,$name,up)}]
        set prev $row
    }
    lassign $prev pname pgroup
    set y [expr {$y + [part_height $rf(part,$pname,1)]}]
    set rf(ring,$pgroup,y2) [expr {$y + 0.8}]
    set rf(rows_top) [expr {$y + 1.6}]

    # Widths
    foreach row $rf(rows) {
        lassign $row name group
        lappend left($group) $rf(row,$name,left)
        lappend right($group) [expr {$rf(row,$name,right) + 2.4}]
    }
    foreach group $rf(groups) {
        set rf(ring,$group,x0) [expr {[tcl::mathfunc::min {*}$left($group)] - 2.2}]
        set rf(ring,$group,x1) [tcl::mathfunc::max {*}$right($group)]
    }
}

proc part_height {nets} {
    global rf
    return [expr {[llength $nets] ? [llength $nets] * $rf(track_pitch) + 0.3 : 0.0}]
}

# Track t of the channel part that a row's pins enter going dir
proc track_y {name dir t} {
    global rf
    set edge [expr {$rf(row,$name,y) + ($dir > 0 ? $rf(row,$name,up) : -$rf(row,$name,down))}]
    return [expr {$edge + $dir * (0.6 + $t * $rf(track_pitch))}]
}

# A net's tracks in different channel parts meet on its Metal4 column, rf(column,NET)
proc draw_rows {} {
    global rf
    foreach row $rf(rows) {
        lassign $row name group kind orient
        set yc $rf(row,$name,y)
        if {$name eq "trim"} {
            draw_trim_block $group $yc
            continue
        }
        foreach dir {-1 1} {
            set n [llength $rf(part,$name,$dir)]
            set yend($dir) [expr {[track_y $name $dir [expr {$n - 1}]] + $dir * 0.35}]
        }
        foreach p $rf(row,$name,placed) {
            lassign $p cell nets xc
            switch $rf($cell,style) {
                mirror {
                    place_cell $cell $xc [expr {$yc + $rf($cell,dy)}]
                    draw_mirror $xc $yc
                }
                strip {
                    place_cell $cell $xc $yc 270
                    draw_strip_ties $cell $group $xc $yc
                }
                default {
                    place_cell $cell $xc $yc $orient
                    if {$rf($cell,style) eq "stack"} {
                        draw_stack_nodes $cell $xc $yc
                    } elseif {$rf($cell,style) eq "narrow"} {
                        # The contacts' Metal1 is under M1.d's area: widened over the gate
                        set e [expr {$rf($cell,l) / 2.0 + 0.19}]
                        foreach s {-1 1} {
                            paint_rect m1 [expr {$xc + $s * ($e - 0.3)}] [expr {$yc - 0.105}] \
                                [expr {$xc + $s * ($e + 0.15)}] [expr {$yc + 0.105}]
                        }
                    }
                    # Gate pad
                    set ring [expr {$xc + $rf($cell,edge)}]
                    paint_rect m1 [expr {$ring - 0.1}] [expr {$yc - 0.4}] [expr {$ring + 0.95}] [expr {$yc + 0.4}]
                    paint_via_stack 1 2 [expr {$ring + 0.35}] [expr {$yc - 0.3}] [expr {$ring + 0.95}] \
                        [expr {$yc + 0.3}]
                }
            }

            foreach pin [device_pins $cell $nets $xc $orient] {
                lassign $pin net dir xa xb from
                if {$net eq $rf(row,$name,ring,$dir)} {
                    # Straight onto the ring, at least a via wide
                    set yr $rf(ring,$group,[expr {$dir < 0 ? "y1" : "y2"}])
                    set xm [expr {($xa + $xb) / 2.0}]
                    paint_rect m2 $xa [expr {$yc + $dir * $from}] $xb $yr
                    paint_via_stack 1 2 [expr {min($xa, $xm - 0.25)}] [expr {$yr - 0.25}] \
                        [expr {max($xb, $xm + 0.25)}] [expr {$yr + 0.25}]
                    continue
                }
                paint_rect m2 $xa [expr {$yc + $dir * $from}] $xb $yend($dir)
                set ty [track_y $name $dir [lsearch $rf(part,$name,$dir) $net]]
                paint_rect via2 $xa [expr {$ty - 0.2}] $xb [expr {$ty + 0.2}]
                lappend span($name,$dir,$net) $xa $xb
            }
        }

        # The first row of a ring, as tall as its devices, has a tie in every gap down to the ring,
        # so that no P+ in the well is more than LU.a's 20 um from a well tie, and no N+ more
        # than LU.b's 20 um from a substrate tie
        if {$rf(ring,$group,first) eq $name} {
            set tie [expr {$kind eq "pmos" ? "well" : "substrate"}]
            foreach p [lrange $rf(row,$name,placed) 0 end-1] {
                lassign $p cell nets xc
                set x [expr {$xc + $rf($cell,edge) + $rf(gap) - 0.95}]
                draw_tie $tie [expr {$x - 0.25}] $rf(ring,$group,y1) [expr {$x + 0.25}] \
                    [expr {$yc + $rf(row,$name,up)}]
            }
        }

        # Tracks
        foreach dir {-1 1} {
            set t 0
            foreach net $rf(part,$name,$dir) {
                set ty [track_y $name $dir $t]
                set xs $span($name,$dir,$net)
                if {[info exists rf(column,$net)]} {
                    lappend xs [expr {$rf(column,$net) - 0.25}] [expr {$rf(column,$net) + 0.25}]
                    tie_column $net $ty
                }
                paint_rect m3 [tcl::mathfunc::min {*}$xs] [expr {$ty - 0.25}] [tcl::mathfunc::max {*}$xs] \
                    [expr {$ty + 0.25}]
                incr t
            }
        }
    }
}

# A strip's gate ring and source plate go out to its ring's right side, which is their net
proc draw_strip_ties {cell group xc yc} {
    global rf
    set x1 $rf(ring,$group,x1)
    set h $rf($cell,rows)
    paint_rect m1 [expr {$xc + $rf($cell,half) + 0.15}] [expr {$yc - 0.4}] $x1 [expr {$yc + 0.4}]
    paint_rect m2 [expr {$xc + $rf($cell,stub)}] [expr {$yc - $h}] $x1 [expr {$yc + $h}]
    paint_via_stack 1 2 [expr {$x1 - 0.25}] [expr {$yc - $h}] [expr {$x1 + 0.25}] [expr {$yc + $h}]
}

# A stack's end contacts take vias; its inner ones are under M1.d's area and get Metal1 to it.
proc draw_stack_nodes {cell xc yc} {
    global rf
    set nf $rf($cell,nf)
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + [measure_column_x $nf $rf($cell,l) $i]}]
        if {$i == 0 || $i == $nf} {
            set s [expr {$i == 0 ? 1 : -1}]
            paint_rect m1 [expr {$x - $s * 0.145}] [expr {$yc - 0.105}] [expr {$x + $s * 0.45}] [expr {$yc + 0.105}]
            paint_rect via1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
        } else {
            paint_rect m1 [expr {$x - 0.3}] [expr {$yc - 0.08}] [expr {$x + 0.3}] [expr {$yc + 0.08}]
        }
    }
}

# A via from Metal3 at y onto the net's column, which spans all such points
proc tie_column {net y} {
    global rf
    set x $rf(column,$net)
    paint_rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lappend rf(points,$net) $y
}

proc draw_columns {} {
    global rf
    foreach key [array names rf points,*] {
        set net [lindex [split $key ,] 1]
        set ys $rf($key)
        paint_wire m4 0.5 $rf(column,$net) [tcl::mathfunc::min {*}$ys] $rf(column,$net) \
            [tcl::mathfunc::max {*}$ys]
    }
}

# Each group's ring, tied where the column of its net crosses a side
proc draw_row_rings {} {
    global rf
    foreach group $rf(groups) {
        set x0 $rf(ring,$group,x0)
        set x1 $rf(ring,$group,x1)
        set y1 $rf(ring,$group,y1)
        set y2 $rf(ring,$group,y2)
        if {$rf(ring,$group,kind) eq "nmos"} {
            draw_sub_ring $x0 $y1 $x1 $y2
            set net vss
        } else {
            draw_well_ring $x0 $y1 $x1 $y2
            set net vdd
        }
        set x $rf(column,$net)
        require_fit [expr {$x > $x0 && $x < $x1}] "the $net column misses the ring of $group"
        foreach y [list $y1 $y2] {
            paint_via_stack 1 3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            tie_column $net $y
        }
    }
}

# Zero-state capacitors and resistors

# The rppd units stand in one row, all alike, Rs's first and then R2's. At a pitch of w + 0.36
# their pSD and SalBlock merge and their heads keep Metal1's spacing.
proc draw_cap_devices {} {
    global rf
    set bb [draw_device_cell ref_cz cap_cmim [list w $::bias::cz_side l $::bias::cz_side doports 0]]
    set rf(cap_side) [expr {[lindex $bb 2] - [lindex $bb 0]}]
    draw_device_cell ref_ru rppd [list w $::bias::r_w l $::bias::r_l bar 0 guard 0 doports 0 vias 0]
    set rf(head) [measure_res_end $::bias::r_l]
    set rf(resistor_pitch) [expr {$::bias::r_w + 0.36}]
}

# CP and CN side by side, then the resistors. A stack to TopMetal1 below each capacitor feeds
# its top plate; its Metal5 keeps 0.28 um from the bottom plate.
proc plan_cap_band {} {
    global rf fp
    set rf(cap_stack) [expr {$rf(rows_top) + 1.0}]
    set y [expr {$rf(cap_stack) + 1.1 + $rf(cap_side) / 2.0}]
    # CP at the slice's left edge, or farther in on a wide slice (a large C_N), so that the vss
    # column 2.5 um right of CP still lands 1 um inside the slice's Cb.
    set left [expr {max(-$rf(X) + 0.2, -$fp(pb) - 0.6 + 1.0 - 2.5 - $rf(cap_side))}]
    set rf(cp) [list [expr {$left + $rf(cap_side) / 2.0}] $y]
    set rf(cn) [list [expr {[lindex $rf(cp) 0] + $rf(cap_side) + 1.0}] $y]
    set rf(resistor_x) [expr {[lindex $rf(cn) 0] + $rf(cap_side) / 2.0 + 1.7}]
    set rf(resistor_y) [expr {$rf(cap_stack) + 1.0 + $rf(head)}]
    set last [expr {$::bias::rs_units + $::bias::r2_units - 1}]
    require_fit [expr {$rf(resistor_x) + $last * $rf(resistor_pitch) + 0.5 < $rf(X)}] \
        "the rppd units do not fit beside CN"
}

# End e of unit u, -1 the lower and 1 the upper, as {x y}
proc resistor_end {u e} {
    global rf
    return [list [expr {$rf(resistor_x) + $u * $rf(resistor_pitch)}] [expr {$rf(resistor_y) + $e * $rf(head)}]]
}

# n units from unit u, zigzag from the first unit's lower end; returns both ends
proc draw_resistor_string {u n} {
    global rf
    set e -1
    for {set i $u} {$i < $u + $n} {incr i} {
        lassign [resistor_end $i 0] x y
        place_cell ref_ru $x $y
        set e [expr {-$e}]
        if {$i < $u + $n - 1} {
            lassign [resistor_end $i $e] xa ya
            paint_rect m1 [expr {$xa - 0.23}] [expr {$ya - 0.145}] [expr {$xa + $rf(resistor_pitch) + 0.23}] \
                [expr {$ya + 0.145}]
        }
    }
    return [list [resistor_end $u -1] [resistor_end [expr {$u + $n - 1}] $e]]
}

proc tie_resistor {net end} {
    global rf
    lassign $end x y
    require_fit [expr {abs($x - $rf(column,$net)) < 0.01}] "the column of $net misses its resistor"
    paint_via_stack 1 3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    tie_column $net $y
}

# A column's end on a bottom plate
proc tie_plate {net y} {
    global rf
    set x $rf(column,$net)
    paint_via_stack 4 5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lappend rf(points,$net) $y
}

# A column's end below a capacitor, on up to its top plate
proc tie_top_plate {net ytop} {
    global rf
    set x $rf(column,$net)
    set y $rf(cap_stack)
    paint_via_stack 4 6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    paint_rect m6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] $ytop
    lappend rf(points,$net) $y
}

proc draw_cap_band {} {
    global rf
    lassign $rf(cp) xp yp
    lassign $rf(cn) xn yn
    place_cell ref_cz $xp $yp
    place_cell ref_cz $xn $yn
    set bottom [expr {$yp - $rf(cap_side) / 2.0}]
    tie_plate vdd [expr {$bottom + 1.0}]
    tie_plate vss [expr {$bottom + 1.0}]
    tie_top_plate pgate [expr {$bottom + 2.0}]
    tie_top_plate ncas [expr {$bottom + 2.0}]

    # Rs from degen to vss on CN's bottom plate; R2 from ctop to cgate
    lassign [draw_resistor_string 0 $::bias::rs_units] a b
    tie_resistor degen $a
    lassign $b x y
    paint_via_stack 1 5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_rect m5 [expr {$xn + $rf(cap_side) / 2.0 - 1.0}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lassign [draw_resistor_string $::bias::rs_units $::bias::r2_units] a b
    tie_resistor ctop $a
    tie_resistor cgate $b
}


# Assembly

proc draw_ref_devices {} {
    draw_mirror_devices
    draw_trim_devices
    draw_row_devices
    draw_cap_devices
}

# Above the slice: the pmos group, the nmos group, then CP, CN and the resistors, across the
# slice's width. Every net between rows has one Metal4 column: sum's and master's leave the trim
# block beside the axis, master's down onto the mirror's bus above iout; the capacitors' nets
# rise under them, vdd's from the slice's vdd run to CP's bottom plate; the resistors' at their
# ends; the others' where they are free.
proc plan_ref {} {
    global rf fp
    set rf(X) $fp(X)
    set rf(gap) 2.4
    set rf(track_pitch) 0.9
    set rf(stack_y) [expr {$fp(y_r2) + $fp(pb) + 1.1}]
    plan_row_list
    plan_rows
    foreach group $rf(groups) {
        require_fit [expr {$rf(ring,$group,x0) - 0.9 > -$rf(X) && $rf(ring,$group,x1) + 0.9 < $rf(X)}] \
            "the rows of $group are wider than the slice"
    }
    plan_cap_band

    set cp_right [expr {[lindex $rf(cp) 0] + $rf(cap_side) / 2.0}]
    set rf(column,pgate) [expr {$cp_right - 3.0}]
    set rf(column,vss) [expr {$cp_right + 2.5}]
    set rf(column,ncas) [expr {$rf(column,vss) + 2.0}]
    set rf(column,vdd) [expr {$cp_right - 5.0}]
    foreach net {ngate cdrain sense} {
        set rf(column,$net) [free_column [expr {$rf(column,ncas) + 1.0}]]
    }
    set rf(column,degen) [lindex [resistor_end 0 -1] 0]
    set rf(column,ctop) [lindex [resistor_end $::bias::rs_units -1] 0]
    set rf(column,cgate) [lindex [resistor_end [expr {$::bias::rs_units + $::bias::r2_units - 1}] 1] 0]
    set xs [lsort -real [lmap key [array names rf column,*] {set rf($key)}]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        require_fit [expr {$b - $a >= 0.9}] "two columns meet at x = $a and $b"
    }
    require_fit [expr {$rf(column,vss) > -$fp(pb) - 0.6 && $rf(column,vss) < -1.1}] "the vss column misses Cb"
    require_fit [expr {$rf(column,vdd) < $fp(x_vdd) - 0.3}] "the vdd column misses the slice's vdd run"
    require_fit [expr {$rf(column,ctop) > 1.0 && $rf(column,cgate) > 1.0}] \
        "ctop and cgate cross iout under the mirror"
    array unset rf points,*
}

# The first x from x0 on that keeps 1 um from every column so far
proc free_column {x0} {
    global rf
    set x $x0
    foreach key [lsort [array names rf column,*]] {
        if {abs($rf($key) - $x) < 1.0} {
            return [free_column [expr {$x + 0.5}]]
        }
    }
    return $x
}

proc build_bias_ref {} {
    global rf fp
    start_cell bias_ref
    draw_rows
    draw_row_rings
    draw_cap_band

    # vdd onto the slice's vdd run, vss onto the bottom plate of the slice's Cb
    set x $rf(column,vdd)
    paint_rect via3 [expr {$x - 0.15}] [expr {$fp(y_rr2) - 0.15}] [expr {$x + 0.15}] [expr {$fp(y_rr2) + 0.15}]
    lappend rf(points,vdd) $fp(y_rr2)
    set y [expr {$fp(y_r2) + $fp(pb) - 1.0}]
    set x $rf(column,vss)
    paint_via_stack 4 5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lappend rf(points,vss) $y
    draw_columns
}
