# henbit size driver: the slice's sizes, netlists and tanks from spec/driver.tcl

package require cmdline

namespace eval henbit::size_driver {
    variable keys {
        f0 {1e8 1e11 "carrier, Hz"}
        flo {1e8 1e11 "lower band edge, Hz"}
        fhi {1e8 1e11 "upper band edge, Hz"}
        rload {10 1000 "differential load, ohm"}
        itarget {1e-4 0.1 "full-scale quiescent current, A"}
        vdd {1.0 5.0 "supply, V"}
        vdd_tolerance {0 0.2 "supply tolerance, a fraction"}
        q_tank {2 100 "tank quality factor"}
        gain_min {0 40 "least gain, dB"}
        gain_max {0 40 "greatest gain, dB"}
        op1db_min {-20 30 "least OP1dB, dBm"}
        stress_max {1 10 "largest device voltage, V"}
        cin_change_max {0 100 "largest Cin change, percent"}
    }

    # The specification's corner-temperature points: MOS corner, temperature and supply step
    variable points {
        tt {corner tt temp 27 supply 0}
        ss_hot {corner ss temp 125 supply -1}
        ff_cold {corner ff temp -40 supply 1}
    }

    # The design's own choices, each explained in the sizing notes
    variable design {
        m1_gm_id 7.3
        m3_finger_ratio 0.75
        m3_l 0.6
        vcas_ratio 0.928
        divider_thevenin 1020
        stress_margin 0.2
        peak_trough 0.4
        trough_margin 0.0
        op1db_allowance 0.3
        source_q 3.0
        rb_gain_margin 1.8
        rs_squares 40
        rt_squares 9.5
        rc_squares 3.8
        rcm_w 2.0
        rcm_l 0.75
        cd_w 36.0
        cd_l 15.0
        rep_nf 1
        mf_w 2.0
        mf_l 0.45
        rf_w 0.5
        rf_l 10.0
        resistor_w 1.0
        grid 0.05
    }

    # Wiring capacitance of the drawn slice per side, F, between the half-circuit's nodes (g gate,
    # x M1's drain, c cascode gate, d drain, t tap, s source pin, 0 AC ground), and to the other
    # side's node (cross). From the extracted netlist of the signoff run of commit e4fead5.
    variable wiring {
        y g 0 59.63e-15
        y x 0 39.99e-15
        y c 0 34.39e-15
        y d x 21.85e-15
        y g x 20.49e-15
        y c d 17.68e-15
        y t 0 16.98e-15
        y c x 13.13e-15
        y d 0 11.81e-15
        y s 0 6.99e-15
        y c g 2.59e-15
        y d t 2.31e-15
        y g s 2.01e-15
        cross g g 1.41e-15
        cross g x 0.94e-15
        cross d d 0.98e-15
    }
}

proc henbit::size {argv} {
    set what [lindex $argv 0]
    switch -- $what {
        driver { henbit::size_driver::run [lrange $argv 1 end] }
        bias { henbit::size_bias::run [lrange $argv 1 end] }
        default { henbit::fail "usage: henbit size driver|bias -spec FILE -o DIR" }
    }
}

proc henbit::size_driver::run {argv} {
    set options {
        {spec.arg "" "the driver's targets, Tcl set lines (spec/driver.tcl)"}
        {o.arg "" "output folder (default: build/driver)"}
        {tables.arg "" "folder of the henbit gmid tables (default: build/gmid)"}
    }
    if {[lindex $argv 0] in {-help --help}} {
        puts [cmdline::usage $options "henbit size driver"]
        return
    }
    while {[set status [cmdline::getopt argv {spec.arg o.arg tables.arg} option value]] == 1} {
        set given($option) $value
    }
    if {$status < 0} {
        henbit::fail $value
    }
    if {[llength $argv] > 0} {
        henbit::fail "unexpected words: $argv"
    }
    if {![info exists given(spec)] || $given(spec) eq ""} {
        henbit::fail "usage: henbit size driver -spec FILE -o DIR"
    }
    set out [expr {[info exists given(o)] && $given(o) ne "" ? $given(o) : [file join $::henbit::root build driver]}]
    set tables [expr {[info exists given(tables)] && $given(tables) ne "" ? $given(tables) : [file join $::henbit::root build gmid]}]
    variable keys
    set spec [henbit::spec::read $given(spec) $keys]
    check_spec $spec
    henbit::kit::mos_library
    set models [load_tables $tables]
    set sizing [size $spec $models]
    set report [concat [summary $spec $models $sizing] [predict $spec $models $sizing]]
    write_outputs $out $given(spec) $sizing
    puts [join $report \n]
}

proc henbit::size_driver::check_spec {spec} {
    dict with spec {}
    if {!($flo < $f0 && $f0 < $fhi)} {
        henbit::fail "-spec: f0 ($f0) must lie inside the band, flo ($flo) to fhi ($fhi)"
    }
    if {$gain_min >= $gain_max} {
        henbit::fail "-spec: gain_min ($gain_min) must lie below gain_max ($gain_max)"
    }
}

# The nmos tables at both pre_layout values, by MOS corner
proc henbit::size_driver::load_tables {folder} {
    set models [dict create]
    foreach corner {tt ss ff} {
        foreach pre {0 1} {
            dict set models $corner $pre [henbit::lookup::load sg13_hv_nmos $corner -dir $folder -pre_layout $pre]
        }
    }
    return $models
}

# Conditions of one point: corner, temperature, supply
proc henbit::size_driver::point {spec name} {
    variable points
    set point [dict get $points $name]
    dict set point vdd [expr {[dict get $spec vdd] * (1 + [dict get $point supply] * [dict get $spec vdd_tolerance])}]
    return $point
}

proc henbit::size_driver::on_grid {value} {
    variable design
    set grid [dict get $design grid]
    return [expr {round($value / $grid) * $grid}]
}

# Small-signal parameters of a device of FINGERS fingers of WF x L um carrying ID at VDS and VSB:
# a dict of vgs, gm, gds, gmb (S), cgs, cgd, cgb, cdb (F), vdsat and vth (V).
proc henbit::size_driver::device {table l wf fingers id vds vsb} {
    variable devices
    set key [list [dict get $table device] [dict get $table corner] [dict get $table pre_layout] $l $wf $fingers \
        [format %.4g $id] [format %.4f $vds] [format %.4f $vsb]]
    if {![info exists devices($key)]} {
        set devices($key) [operating_point $table $l $wf $fingers $id $vds $vsb]
    }
    return $devices($key)
}

proc henbit::size_driver::operating_point {table l wf fingers id vds vsb} {
    set width [expr {$wf * 1e-6 * $fingers}]
    set density [expr {$id / $width}]
    # VGS of the current density, by bisection: the current rises with VGS where the channel
    # conducts, and the lookup refuses the rows below that
    set low 0.0
    set high 3.3
    if {[catch {henbit::lookup::value $table id_w -l $l -vgs $high -vds $vds -vsb $vsb} most] || $most < $density} {
        henbit::fail "[format %.3g $density] A/m at L $l um, VDS [format %.3f $vds] V, VSB [format %.3f $vsb] V lies beyond the tables"
    }
    for {set k 0} {$k < 40} {incr k} {
        set vgs [expr {0.5 * ($low + $high)}]
        if {[catch {henbit::lookup::value $table id_w -l $l -vgs $vgs -vds $vds -vsb $vsb} found] || $found < $density} {
            set low $vgs
        } else {
            set high $vgs
        }
    }
    set vgs $high
    set at [list -l $l -vgs $vgs -vds $vds -vsb $vsb]
    foreach column {gm_id gds_id gmb_id cgg_w cgs_w cgd_w cdd_w vdsat vth} {
        set $column [henbit::lookup::value $table $column {*}$at]
    }
    return [dict create vgs $vgs gm [expr {$gm_id * $id}] gds [expr {$gds_id * $id}] \
        gmb [expr {$gmb_id * $id}] cgs [expr {$cgs_w * $width}] cgd [expr {$cgd_w * $width}] \
        cgb [expr {($cgg_w - $cgs_w - $cgd_w) * $width}] cdb [expr {($cdd_w - $cgd_w) * $width}] \
        vdsat $vdsat vth $vth]
}

# The stack's quiescent point at one point: vcas, M1's drain x and both devices
proc henbit::size_driver::stack {spec models sizing name pre {id ""}} {
    set point [point $spec $name]
    set vdd [dict get $point vdd]
    set table [dict get $models [dict get $point corner] $pre]
    if {$id eq ""} {
        set id [expr {[dict get $spec itarget] / 2}]
    }
    dict with sizing {}
    set corner [dict get $point corner]
    set temp [dict get $point temp]
    set rdt [henbit::kit::rppd $corner $rdt_l $rdt_w $temp]
    set rdb [henbit::kit::rppd $corner $rdb_l $rdb_w $temp]
    set vcas [expr {$vdd * $rdb / ($rdt + $rdb)}]
    # M1's drain sits one cascode VGS below vcas; VSB of M3 is that drain
    set x [expr {$vcas - 1.2}]
    for {set k 0} {$k < 30} {incr k} {
        set m3 [device $table $m3_l $m3_wf $m3_nf $id [expr {$vdd - $x}] $x]
        set next [expr {$vcas - [dict get $m3 vgs]}]
        if {abs($next - $x) < 1e-5} {
            set x $next
            break
        }
        set x [expr {0.5 * ($x + $next)}]
    }
    if {$k == 30} {
        henbit::fail "the cascode's source does not settle at $name: no quiescent point"
    }
    set m1 [device $table $m1_l $m1_wf $m1_nf $id $x 0.0]
    # The drawn fingers share their diffusions, so the extraction's drain junctions are smaller
    # than the table's single finger; the schematic keeps the kit's own. M3's source junction
    # sits at x.
    set how [expr {$pre == 0 ? "drawn" : "schematic"}]
    if {$pre == 0} {
        dict set m1 cdb [expr {[dict get $m1 cdb] + $m1_nf * [junction_change $m1_wf $x]}]
        dict set m3 cdb [expr {[dict get $m3 cdb] + $m3_nf * [junction_change $m3_wf $vdd]}]
    }
    dict set m3 csb [expr {$m3_nf * [henbit::kit::junction {*}[henbit::kit::finger_junction $m3_wf $how] $x]}]
    return [dict create vdd $vdd vcas $vcas x $x id $id m1 $m1 m3 $m3 point $point]
}

# The drawn finger's drain junction less the table's, at a reverse bias of V
proc henbit::size_driver::junction_change {wf v} {
    return [expr {[henbit::kit::junction {*}[henbit::kit::finger_junction $wf drawn] $v] \
        - [henbit::kit::junction {*}[henbit::kit::finger_junction $wf schematic] $v]}]
}

# The differential half-circuit at f0 at one quiescent point. MODE: gain (the source behind its
# half of rload on the pin, both tanks), drain (no output tank, 1 A into the drain, gates at AC
# ground, 50 ohm on the pin), gate (1 A into the gate, output tank in, no gate tank). With
# PARASITICS the drawn slice's wiring is added, for the extracted netlist.
proc henbit::size_driver::half_circuit {spec sizing op mode parasitics} {
    variable wiring
    set point [dict get $op point]
    set corner [dict get $point corner]
    set temp [dict get $point temp]
    set w [expr {2 * acos(-1) * [dict get $spec f0]}]
    set q [dict get $spec q_tank]
    set half [expr {[dict get $spec rload] / 2.0}]
    dict with sizing {}
    set m1 [dict get $op m1]
    set m3 [dict get $op m3]
    set y henbit::network
    set net [${y}::new]

    # Source pin, Cs and Rs
    ${y}::element net y s 0 [${y}::conductance [expr {1.0 / $half}]]
    if {$mode eq "gain"} {
        ${y}::element net inject s [list [expr {1.0 / $half}] 0.0]
    }
    ${y}::element net y s 0 [${y}::conductance [expr {1.0 / [henbit::kit::rppd $corner $rs_l $rs_w $temp]}]]
    ${y}::element net y s g [${y}::capacitor $w [henbit::kit::cmim $corner $cs_side $cs_side]]

    # Gate: Rb to the bias line, the gate tank to the centre tap, both AC ground here
    ${y}::element net y g 0 [${y}::conductance [expr {1.0 / [henbit::kit::rppd $corner $rb_l $rb_w $temp]}]]
    if {$mode eq "gain"} {
        ${y}::element net y g 0 [${y}::series_rl $w [expr {$w * $l_in / $q}] $l_in]
    }
    if {$mode eq "drain"} {
        ${y}::element net y g 0 {1e6 0.0}
    }
    if {$mode eq "gate"} {
        ${y}::element net inject g {1.0 0.0}
    }

    # M1: drain x, gate g, source and bulk at ground
    ${y}::element net vccs x 0 g 0 [${y}::conductance [dict get $m1 gm]]
    ${y}::element net y x 0 [${y}::conductance [dict get $m1 gds]]
    ${y}::element net y g 0 [${y}::capacitor $w [expr {[dict get $m1 cgs] + [dict get $m1 cgb]}]]
    ${y}::element net y g x [${y}::capacitor $w [dict get $m1 cgd]]
    ${y}::element net y x 0 [${y}::capacitor $w [dict get $m1 cdb]]

    # C_N from each gate to the other side's M1 drain
    set cn [${y}::capacitor $w [henbit::kit::cmim $corner $cn_side $cn_side]]
    ${y}::element net cross g x $cn
    ${y}::element net cross x g $cn

    # M3: drain d, gate c, source x, bulk at ground
    ${y}::element net vccs d x c x [${y}::conductance [dict get $m3 gm]]
    ${y}::element net vccs d x 0 x [${y}::conductance [dict get $m3 gmb]]
    ${y}::element net y d x [${y}::conductance [dict get $m3 gds]]
    ${y}::element net y c x [${y}::capacitor $w [dict get $m3 cgs]]
    ${y}::element net y c d [${y}::capacitor $w [dict get $m3 cgd]]
    ${y}::element net y c 0 [${y}::capacitor $w [dict get $m3 cgb]]
    ${y}::element net y d 0 [${y}::capacitor $w [dict get $m3 cdb]]
    ${y}::element net y x 0 [${y}::capacitor $w [dict get $m3 csb]]

    # Cascode gate: Cb and the feed Rc from vcas, an AC ground between the two sides
    ${y}::element net y c 0 [${y}::capacitor $w [henbit::kit::cmim $corner $cb_side $cb_side]]
    ${y}::element net y c 0 [${y}::conductance [expr {1.0 / [henbit::kit::rppd $corner $rc_l $rc_w $temp]}]]

    # Output: the tank, C1 to the tap, Rt and the load's half
    if {$mode ne "drain"} {
        ${y}::element net y d 0 [${y}::series_rl $w [expr {$w * $l_out / $q}] $l_out]
    }
    if {$mode eq "drain"} {
        ${y}::element net inject d {1.0 0.0}
    }
    ${y}::element net y d t [${y}::capacitor $w [henbit::kit::cmim $corner $c1_side $c1_side]]
    ${y}::element net y t 0 [${y}::conductance [expr {1.0 / [henbit::kit::rppd $corner $rt_l $rt_w $temp]}]]
    ${y}::element net y t 0 [${y}::conductance [expr {1.0 / $half}]]

    if {$parasitics} {
        foreach {kind a b c} $wiring {
            ${y}::element net $kind $a $b [${y}::capacitor $w $c]
        }
    }
    return $net
}

# Figures of the half-circuit in MODE: gain (gain_db, cin, share, the Miller gain to x and the
# drain's gain), drain (capacitance and resistance of the drain node), gate (of the gate node)
proc henbit::size_driver::measure {spec sizing op mode parasitics} {
    set y henbit::network
    set w [expr {2 * acos(-1) * [dict get $spec f0]}]
    set v [${y}::solve [half_circuit $spec $sizing $op $mode $parasitics]]
    switch -- $mode {
        gain {
            set vt [dict get $v t]
            set vg [dict get $v g]
            set vs [dict get $v s]
            set l_in [dict get $sizing l_in]
            set q [dict get $spec q_tank]
            set corner [dict get $op point corner]
            set cs [henbit::kit::cmim $corner [dict get $sizing cs_side] [dict get $sizing cs_side]]
            # Current into the gate from the input network: through Cs and from the gate tank
            set into [${y}::add [${y}::mul [${y}::sub $vs $vg] [${y}::capacitor $w $cs]] \
                [${y}::mul [${y}::scale $vg -1] [${y}::series_rl $w [expr {$w * $l_in / $q}] $l_in]]]
            set gain [expr {4 * [${y}::magnitude $vt] ** 2}]
            return [dict create gain_db [expr {10 * log10($gain)}] \
                cin [expr {[lindex [${y}::div $into $vg] 1] / $w}] \
                share [expr {[${y}::magnitude [dict get $v c]] / [${y}::magnitude [dict get $v d]]}] \
                miller [${y}::div [dict get $v x] $vg] \
                drain_gain [expr {[${y}::magnitude [dict get $v d]] / [${y}::magnitude $vg]}] \
                gate_per_source [expr {[${y}::magnitude $vg]}]]
        }
        drain - gate {
            set node [expr {$mode eq "drain" ? "d" : "g"}]
            set admittance [${y}::div {1.0 0.0} [dict get $v $node]]
            return [dict create c [expr {[lindex $admittance 1] / $w}] r [expr {1.0 / [lindex $admittance 0]}]]
        }
    }
}

# The drain's swing at the OP1dB drive is A about vdd. The stack must carry the quiescent current
# plus the fundamental into the lift and the tank at the trough, with MARGIN above each device's
# vdsat. The largest A that holds at one quiescent point, found by bisection over a fixed count.
proc henbit::size_driver::trough_swing {spec models sizing op share r_lift margin} {
    set point [dict get $op point]
    set table [dict get $models [dict get $point corner] 0]
    set vdd [dict get $op vdd]
    set w [expr {2 * acos(-1) * [dict get $spec f0]}]
    set r_tank [expr {[dict get $spec q_tank] * $w * [dict get $sizing l_out]}]
    dict with sizing {}
    set low 0.0
    set high [expr {$vdd - 0.3}]
    for {set k 0} {$k < 40} {incr k} {
        set a [expr {0.5 * ($low + $high)}]
        if {[trough_holds $table $sizing $op $share $r_lift $r_tank $margin $a]} {
            set low $a
        } else {
            set high $a
        }
    }
    return $low
}

proc henbit::size_driver::trough_holds {table sizing op share r_lift r_tank margin a} {
    dict with sizing {}
    set vdd [dict get $op vdd]
    set peak [expr {[dict get $op id] + $a / $r_lift + $a / $r_tank}]
    set drain [expr {$vdd - $a}]
    set gate [expr {[dict get $op vcas] - $share * $a}]
    # M3's source follows its gate one VGS down, at the trough's current
    set x [expr {[dict get $op x] - $share * $a}]
    for {set k 0} {$k < 30} {incr k} {
        if {$x < 0.05 || $drain - $x < 0.3} {
            return 0
        }
        if {[catch {henbit::size_driver::device $table $m3_l $m3_wf $m3_nf $peak [expr {$drain - $x}] $x} m3]} {
            return 0
        }
        set next [expr {$gate - [dict get $m3 vgs]}]
        if {abs($next - $x) < 1e-5} {
            break
        }
        set x [expr {0.5 * ($x + $next)}]
    }
    if {$x < 0.3} {
        return 0
    }
    if {[catch {henbit::size_driver::device $table $m1_l $m1_wf $m1_nf $peak $x 0.0} m1]} {
        return 0
    }
    return [expr {$x - [dict get $m1 vdsat] >= $margin && $drain - $x - [dict get $m3 vdsat] >= $margin}]
}

# The drain's peak 3 dB past the OP1dB drive: the tuned drain swings from PEAK_TROUGH to about
# twice vdd less it, whatever the sizes (the large-signal study record, section 1). The cascode's
# gate carries SHARE of the swing and its source sits one threshold below.
proc henbit::size_driver::peaks {models op share} {
    variable design
    set table [dict get $models [dict get $op point corner] 0]
    set vdd [dict get $op vdd]
    set a [expr {$vdd - [dict get $design peak_trough]}]
    set drain [expr {$vdd + $a}]
    set gate [expr {[dict get $op vcas] + $share * $a}]
    set vgs [dict get $op m3 vgs]
    set vth [henbit::lookup::value $table vth -l [dict get $design m3_l] -vgs $vgs -vds 1.0 -vsb [expr {min($gate - 1.0, 4.0)}]]
    set x [expr {$gate - $vth}]
    return [dict create drain $drain gate $gate x $x vth $vth m1 $x m3 [expr {max($drain - $x, $drain - $gate, $vth)}] \
        m3_ds [expr {$drain - $x}] m3_dg [expr {$drain - $gate}]]
}

# The sizes, as a dict of the keys of sizes.tcl and the tanks
proc henbit::size_driver::size {spec models} {
    variable design
    set w [expr {2 * acos(-1) * [dict get $spec f0]}]
    set half [expr {[dict get $spec rload] / 2.0}]
    set id [expr {[dict get $spec itarget] / 2.0}]
    lassign [henbit::kit::least sg13_hv_nmos] least_l
    lassign [henbit::kit::longest sg13_hv_nmos] - longest_w
    set rw [dict get $design resistor_w]
    set sizing [dict create m1_wf $longest_w m1_l $least_l \
        m3_wf [on_grid [expr {[dict get $design m3_finger_ratio] * $longest_w}]] m3_l [dict get $design m3_l]]

    # Divider to vcas: the ratio and Thevenin resistance at tt
    set ratio [dict get $design vcas_ratio]
    set rdt [expr {[dict get $design divider_thevenin] / $ratio}]
    dict set sizing rdt_w $rw
    dict set sizing rdt_l [on_grid [henbit::kit::rppd_length $rdt $rw]]
    dict set sizing rdb_w $rw
    dict set sizing rdb_l [on_grid [henbit::kit::rppd_length [expr {$rdt * $ratio / (1 - $ratio)}] $rw]]

    # M1 at its gm/ID at tt, whole fingers of the kit's widest finger; M3 a finger per M1 finger
    set table [dict get $models tt 0]
    set x 1.7
    set fingers 0
    for {set k 0} {$k < 10} {incr k} {
        set density [henbit::lookup::at $table id_w gm_id [dict get $design m1_gm_id] -l $least_l -vds $x -vsb 0]
        set next [expr {max(1, round($id / ($density * $longest_w * 1e-6)))}]
        dict set sizing m1_nf $next
        dict set sizing m3_nf $next
        set x [dict get [stack $spec $models $sizing tt 0] x]
        if {$next == $fingers} {
            break
        }
        set fingers $next
    }
    set op_tt [stack $spec $models $sizing tt 0]

    # C_N equal to M1's whole Cgd as the extraction has it: the devices at pre_layout 0 and the
    # drawn gate-drain wiring (the Cin equation, architecture section 1.3)
    set cgd [expr {[dict get $op_tt m1 cgd] + [wiring g x]}]
    dict set sizing cn_side [on_grid [henbit::kit::cmim_side $cgd]]

    # Cs: the source's half seen as (1 + Q^2) times itself at the gate
    dict set sizing cs_side [on_grid [henbit::kit::cmim_side [expr {1.0 / ($w * [dict get $design source_q] * $half)}]]]

    # Fixed resistors, in squares
    foreach {key squares} {rs rs_squares rt rt_squares rc rc_squares} {
        dict set sizing ${key}_w $rw
        dict set sizing ${key}_l [expr {[dict get $design $squares] * $rw}]
    }
    dict set sizing rcm_w [dict get $design rcm_w]
    dict set sizing rcm_l [dict get $design rcm_l]
    dict set sizing cd_w [dict get $design cd_w]
    dict set sizing cd_l [dict get $design cd_l]
    foreach key {rep_nf mf_w mf_l rf_w rf_l} {
        dict set sizing $key [dict get $design $key]
    }

    # Starting points of the loop below
    dict set sizing rb_w $rw
    dict set sizing rb_l 3.0
    dict set sizing cb_side 10.0
    dict set sizing c1_side 19.0
    dict set sizing l_out 12e-9
    dict set sizing l_in 6e-9

    # The share, the lift, the tanks and Rb depend on each other: a fixed number of rounds
    set target [share_target $spec $models $sizing]
    for {set round 0} {$round < 6} {incr round} {
        set sizing [size_bypass $spec $models $sizing $target]
        set sizing [size_lift $spec $models $sizing]
        set sizing [size_tanks $spec $models $sizing]
        set sizing [size_rb $spec $models $sizing]
        set sizing [size_tanks $spec $models $sizing]
    }
    dict set sizing share_target $target
    return $sizing
}

# The wiring's capacitance between two half-circuit nodes
proc henbit::size_driver::wiring {a b} {
    variable wiring
    set sum 0.0
    foreach {kind p n c} $wiring {
        if {$kind eq "y" && (($p eq $a && $n eq $b) || ($p eq $b && $n eq $a))} {
            set sum [expr {$sum + $c}]
        }
    }
    return $sum
}

# The least share of the drain's swing on the cascode gate that keeps every device at
# stress_max less the margin at the ff_cold peak (review finding S-2)
proc henbit::size_driver::share_target {spec models sizing} {
    variable design
    set op [stack $spec $models $sizing ff_cold 0]
    set limit [expr {[dict get $spec stress_max] - [dict get $design stress_margin]}]
    set low 0.0
    set high 1.0
    if {[dict get [peaks $models $op $high] m3] > $limit} {
        henbit::fail "no share of the drain's swing keeps M3 within [format %.2f $limit] V at the ff_cold peak"
    }
    for {set k 0} {$k < 40} {incr k} {
        set share [expr {0.5 * ($low + $high)}]
        if {[dict get [peaks $models $op $share] m3] > $limit} {
            set low $share
        } else {
            set high $share
        }
    }
    if {[dict get [peaks $models $op $high] m1] > $limit} {
        henbit::fail "no cascode gate level fits: at the least share for M3, [format %.3f $high], M1 sees [format %.2f [dict get [peaks $models $op $high] m1]] V at the ff_cold peak"
    }
    return $high
}

# Cb for the target share at ff_cold on the extracted model
proc henbit::size_driver::size_bypass {spec models sizing target} {
    set op [stack $spec $models $sizing ff_cold 0]
    set low 1.0
    set high 60.0
    for {set k 0} {$k < 30} {incr k} {
        set side [expr {0.5 * ($low + $high)}]
        dict set sizing cb_side $side
        if {[dict get [measure $spec $sizing $op gain 1] share] > $target} {
            set low $side
        } else {
            set high $side
        }
    }
    dict set sizing cb_side [on_grid $high]
    return $sizing
}

# C1 that lifts the load's half to the resistance R' whose swing at the edge of the ss_hot trough
# gives op1db_min less op1db_allowance
proc henbit::size_driver::size_lift {spec models sizing} {
    variable design
    set op [stack $spec $models $sizing ss_hot 0]
    set share [dict get [measure $spec $sizing $op gain 1] share]
    set power [expr {1e-3 * 10 ** (([dict get $spec op1db_min] - [dict get $design op1db_allowance]) / 10.0) / 2}]
    set w [expr {2 * acos(-1) * [dict get $spec f0]}]
    set half [expr {[dict get $spec rload] / 2.0}]
    set rt [henbit::kit::rppd tt [dict get $sizing rt_l] [dict get $sizing rt_w] 27]
    set r [expr {$half * $rt / ($half + $rt)}]
    # R' = A^2 / (2 P) and the swing A depend on each other through the trough's current
    set r_lift 600.0
    for {set k 0} {$k < 20} {incr k} {
        set a [trough_swing $spec $models $sizing $op $share $r_lift [dict get $design trough_margin]]
        set next [expr {$a * $a / (2 * $power)}]
        if {abs($next - $r_lift) < 0.01} {
            break
        }
        set r_lift $next
    }
    if {$r_lift <= $r * 1.01} {
        henbit::fail "the ss_hot trough leaves a swing of [format %.2f $a] V, too little for op1db_min into the load"
    }
    # Parallel equivalent of C1 in series with the load's half and Rt: R' = (R^2 + X^2) / R
    set x [expr {sqrt($r * ($r_lift - $r))}]
    dict set sizing c1_side [on_grid [henbit::kit::cmim_side [expr {1.0 / ($w * $x)}]]]
    dict set sizing r_lift $r_lift
    return $sizing
}

# Both tanks resonate their node at f0 at tt on the extracted model
proc henbit::size_driver::size_tanks {spec models sizing} {
    set w [expr {2 * acos(-1) * [dict get $spec f0]}]
    set op [stack $spec $models $sizing tt 0]
    dict set sizing l_out [expr {1.0 / ($w * $w * [dict get [measure $spec $sizing $op drain 1] c])}]
    dict set sizing l_in [expr {1.0 / ($w * $w * [dict get [measure $spec $sizing $op gate 1] c])}]
    return $sizing
}

# Rb places the gain at ff_cold rb_gain_margin below gain_max, on the extracted model
proc henbit::size_driver::size_rb {spec models sizing} {
    variable design
    set op [stack $spec $models $sizing ff_cold 0]
    set target [expr {[dict get $spec gain_max] - [dict get $design rb_gain_margin]}]
    set rw [dict get $sizing rb_w]
    set low 0.5
    set high 200.0
    dict set sizing rb_l [expr {$low * $rw}]
    if {[dict get [measure $spec $sizing $op gain 1] gain_db] > $target} {
        henbit::fail "the gain at ff_cold exceeds [format %.1f $target] dB even with Rb at half a square"
    }
    for {set k 0} {$k < 40} {incr k} {
        set squares [expr {sqrt($low * $high)}]
        dict set sizing rb_l [expr {$squares * $rw}]
        if {[dict get [measure $spec $sizing $op gain 1] gain_db] > $target} {
            set high $squares
        } else {
            set low $squares
        }
    }
    dict set sizing rb_l [on_grid [expr {$low * $rw}]]
    return $sizing
}

# Phase margin of the neutralisation loop ("Efficiency Enhancement Techniques for CMOS RF Power
# Amplifiers", section 5.4, equations 5.13 to 5.17); empty where the loop gain never reaches 1
proc henbit::size_driver::phase_margin {miller q0 ratio} {
    set m [expr {$miller * $q0 * $ratio}]
    set n [expr {$m / (2.0 * $q0)}]
    set size [expr {hypot($m, $n)}]
    if {$size <= 1} {
        return ""
    }
    set phi [expr {acos(1.0 / $size) + acos($m / $size)}]
    return [expr {180.0 - 2 * $phi * 180.0 / acos(-1)}]
}

# The predictions at each point, for the extracted netlist and for the schematic, as lines
proc henbit::size_driver::predict {spec models sizing} {
    set w [expr {2 * acos(-1) * [dict get $spec f0]}]
    set r_lift [dict get $sizing r_lift]
    set lines {}
    foreach {pre parasitics title} {
        0 1 "extracted: devices at pre_layout 0 with the drawn slice's wiring"
        1 0 "schematic: devices as drawn, at the kit's pre_layout 1, no wiring"
    } {
        lappend lines "predicted, $title"
        lappend lines [format "%-8s %8s %7s %9s %10s %6s %7s %7s %7s %7s %8s %8s %7s" point gain_db cin_ff itail_ma \
            op1db_dbm share m1_v m2_v m3_v m4_v avm_gm avm_knee pm_deg]
        foreach name {tt ss_hot ff_cold} {
            set op [stack $spec $models $sizing $name $pre]
            set gain [measure $spec $sizing $op gain $parasitics]
            set gate [measure $spec $sizing $op gate $parasitics]
            set share [dict get $gain share]
            set edge [trough_swing $spec $models $sizing $op $share $r_lift 0.0]
            set op1db [expr {10 * log10($edge * $edge / $r_lift / 1e-3)}]
            set peak [peaks $models $op $share]
            set avm_gm [expr {-[dict get $op m1 gm] / [dict get $op m3 gm]}]
            set avm_knee [dict get $gain drain_gain]
            set l_in [dict get $sizing l_in]
            set r_gate [expr {1.0 / (1.0 / [dict get $gate r] + 1.0 / ([dict get $spec q_tank] * $w * $l_in))}]
            set q0 [expr {$r_gate / ($w * $l_in)}]
            set cn [henbit::kit::cmim [dict get $op point corner] [dict get $sizing cn_side] [dict get $sizing cn_side]]
            set pm [phase_margin $avm_knee $q0 [expr {$cn / [dict get $gate c]}]]
            lappend lines [format "%-8s %8.2f %7.0f %9.2f %10.2f %6.3f %7.2f %7.2f %7.2f %7.2f %8.2f %8.2f %7s" $name \
                [dict get $gain gain_db] [expr {1e15 * [dict get $gain cin]}] [expr {2e3 * [dict get $op id]}] \
                $op1db $share [dict get $peak m1] [dict get $peak m1] [dict get $peak m3] [dict get $peak m3] \
                $avm_gm $avm_knee [expr {$pm eq "" ? "none" : [format %.1f $pm]}]]
        }
    }
    return $lines
}

# A length in um as the netlists and sizes.tcl write it: on the grid, at least one decimal
proc henbit::size_driver::um {value} {
    set text [format %.2f $value]
    regsub {0$} $text {} text
    return $text
}

# The files of the -o folder, written whole into a fresh folder beside it and then moved in
proc henbit::size_driver::write_outputs {out spec_path sizing} {
    set texts [dict create sizes.tcl [sizes_text $spec_path $sizing] drv_core.spice [core_text $spec_path $sizing] \
        drv_io.spice [io_text $spec_path $sizing] replica.spice [replica_text $spec_path $sizing] \
        tanks.spice [tanks_text $spec_path $sizing]]
    set out [file normalize $out]
    set part $out.part[pid]
    if {[catch {
        file delete -force $part
        file mkdir $part
        dict for {name text} $texts {
            set handle [open [file join $part $name] w]
            puts -nonewline $handle $text
            close $handle
        }
        file mkdir $out
        dict for {name text} $texts {
            file rename -force [file join $part $name] [file join $out $name]
        }
        file delete -force $part
    } message]} {
        catch {file delete -force $part}
        henbit::fail "-o: $out cannot be written: $message"
    }
}

proc henbit::size_driver::generator {comment spec_path} {
    return [string trim "$comment written by bin/henbit size driver from $spec_path; do not edit"]
}

proc henbit::size_driver::sizes_text {spec_path sizing} {
    dict with sizing {}
    set lines [list "# Sizes of the driver slice, [generator {} $spec_path]" \
        "# Lengths in um. The layout scripts read this file; the netlists beside it carry the same sizes." \
        "" "# M1/M2: the gm pair, m1_nf fingers of m1_wf each" \
        "set m1_wf [um $m1_wf]" "set m1_nf $m1_nf" "set m1_l [um $m1_l]" \
        "" "# M3/M4: the cascodes, at L >= 0.6 um where the kit rates VGS at 3.3 V" \
        "set m3_wf [um $m3_wf]" "set m3_nf $m3_nf" "set m3_l [um $m3_l]" \
        "" "# C_N: cap_cmim, square, equal to M1's whole Cgd as the extraction has it" \
        "set cn_side [um $cn_side]" \
        "" "# Cs: cap_cmim from each source pin to its gate; Rs: rppd from each source pin to vss" \
        "set cs_side [um $cs_side]" "set rs_w [um $rs_w]" "set rs_l [um $rs_l]" \
        "" "# Rb: rppd from the bias line to each gate" \
        "set rb_w [um $rb_w]" "set rb_l [um $rb_l]" \
        "" "# Common-mode damping: Rcm (rppd) from the gate tank's centre tap to the bias line, and Cdec" \
        "# (cap_cmim, w x l) from the bias line to vss" \
        "set rcm_w [um $rcm_w]" "set rcm_l [um $rcm_l]" "set cd_w [um $cd_w]" "set cd_l [um $cd_l]" \
        "" "# C1: series tap capacitor from each drain to rfp/rfn, alone" \
        "set c1_side [um $c1_side]" \
        "" "# Rt: rppd from each tap to vss" \
        "set rt_w [um $rt_w]" "set rt_l [um $rt_l]" \
        "" "# Cascode gate bias: rppd divider vdd-vcas-vss, a feed resistor and a bypass per side" \
        "set rdt_w [um $rdt_w]" "set rdt_l [um $rdt_l]" "set rdb_w [um $rdb_w]" "set rdb_l [um $rdb_l]" \
        "set rc_w [um $rc_w]" "set rc_l [um $rc_l]" "set cb_side [um $cb_side]" \
        "" "# Replica: rep_nf fingers of M1's own width and length under as many of M3's, and the" \
        "# follower MF with its load Rf" \
        "set rep_nf $rep_nf" "set mf_w [um $mf_w]" "set mf_l [um $mf_l]" "set rf_w [um $rf_w]" "set rf_l [um $rf_l]" ""]
    return [join $lines \n]
}

proc henbit::size_driver::mos {name d g s l wf fingers} {
    return "$name $d $g $s vss sg13_hv_nmos w=[um $wf]u l=[um $l]u ng=1 m=$fingers"
}

proc henbit::size_driver::cap {name plus minus w l} {
    return "$name $plus $minus cap_cmim w=[um $w]u l=[um $l]u"
}

proc henbit::size_driver::res {name a b w l} {
    return "$name $a $b vss rppd w=[um $w]u l=[um $l]u b=0"
}

proc henbit::size_driver::core_text {spec_path sizing} {
    dict with sizing {}
    set lines [list "* drv_core: [generator {} $spec_path]" \
        "* The differential gm pair M1/M2 with cascodes M3/M4 and cross-coupled C_N. A transistor of N" \
        "* fingers is written ng=1 m=N, as drawn: the kit's model adds its gate contact resistance once" \
        "* per instance." \
        "* Ports: d1 d2 cascode drains (outp outn); g1 g2 gates of the pair (inp inn);" \
        "* x1 x2 drains of M1/M2, which are the cascode sources; c1 c2 cascode gates; vss." \
        "* C_N runs from each gate to the opposite M1/M2 drain; the cap_cmim top plate is its first node." \
        ".subckt drv_core d1 d2 g1 g2 x1 x2 c1 c2 vss" \
        [mos XM1 x1 g1 vss $m1_l $m1_wf $m1_nf] [mos XM2 x2 g2 vss $m1_l $m1_wf $m1_nf] \
        [mos XM3 d1 c1 x1 $m3_l $m3_wf $m3_nf] [mos XM4 d2 c2 x2 $m3_l $m3_wf $m3_nf] \
        [cap XCN1 g1 x2 $cn_side $cn_side] [cap XCN2 g2 x1 $cn_side $cn_side] \
        ".ends drv_core" ""]
    return [join $lines \n]
}

proc henbit::size_driver::io_text {spec_path sizing} {
    dict with sizing {}
    set lines [list "* drv_io: [generator {} $spec_path]" \
        "* The input's series caps and DC paths, gate bias, common-mode damping, output lift and" \
        "* cascode gate bias." \
        "* Ports: d1 d2 drains (outp outn); rfp rfn tap outputs; s1 s2 source pins (rfinp rfinn);" \
        "* g1 g2 gates (inp inn); gc the gate tank's centre tap (inc); vb bias line from the replica;" \
        "* c1 c2 cascode gates; vcas their DC level, which the replica's cascode shares; vdd vss." \
        "* A cap_cmim's first node is its top plate; rppd bodies sit on the substrate, so their third" \
        "* node is vss." \
        ".subckt drv_io d1 d2 rfp rfn s1 s2 g1 g2 gc vb c1 c2 vcas vdd vss" \
        "* Cs: source pin to gate, the series arm of the input match; Rs: each source pin's DC path" \
        [cap XCS1 g1 s1 $cs_side $cs_side] [cap XCS2 g2 s2 $cs_side $cs_side] \
        [res XRS1 s1 vss $rs_w $rs_l] [res XRS2 s2 vss $rs_w $rs_l] \
        "* Rb: bias line to each gate, the gates' DC level without a tank" \
        [res XRB1 vb g1 $rb_w $rb_l] [res XRB2 vb g2 $rb_w $rb_l] \
        "* Common-mode damping: the centre tap carries only common-mode current, so Rcm there loads no" \
        "* differential signal; Cdec holds the bias line at AC ground behind it" \
        [res XRCM gc vb $rcm_w $rcm_l] [cap XCD vb vss $cd_w $cd_l] \
        "* C1 alone from each drain to its tap: the load's half lifted to about 600 ohm" \
        [cap XC11 d1 rfp $c1_side $c1_side] [cap XC12 d2 rfn $c1_side $c1_side] \
        "* Rt: a DC path for each tap, and loss that keeps mu above 1 where the tank shorts the drain" \
        [res XRT1 rfp vss $rt_w $rt_l] [res XRT2 rfn vss $rt_w $rt_l] \
        "* Cascode gate bias: divider to about 0.93 VDD, a feed resistor per side, and a bypass that" \
        "* leaves about a third of the drain swing on each cascode gate" \
        [res XRDT vdd vcas $rdt_w $rdt_l] [res XRDB vcas vss $rdb_w $rdb_l] \
        [res XRC1 vcas c1 $rc_w $rc_l] [res XRC2 vcas c2 $rc_w $rc_l] \
        [cap XCB1 c1 vss $cb_side $cb_side] [cap XCB2 c2 vss $cb_side $cb_side] \
        ".ends drv_io" ""]
    return [join $lines \n]
}

proc henbit::size_driver::replica_text {spec_path sizing} {
    dict with sizing {}
    set lines [list "* replica: [generator {} $spec_path]" \
        "* M1's finger under M3's finger, its gate at vcas, so that the finger's drain sits where M1's" \
        "* does. A follower MF sets the gates' bias vb from the cascode's drain, which the current" \
        "* ibias holds at the replica's current. M1 has $m1_nf such fingers for every $rep_nf here." \
        ".subckt replica ibias vb vcas vdd vss" \
        [mos XMR xr vb vss $m1_l $m1_wf $rep_nf] [mos XMRC ibias vcas xr $m3_l $m3_wf $rep_nf] \
        "XMF vdd ibias vb vss sg13_hv_nmos w=[um $mf_w]u l=[um $mf_l]u ng=1 m=1" \
        [res XRF vb vss $rf_w $rf_l] \
        ".ends replica" ""]
    return [join $lines \n]
}

proc henbit::size_driver::tanks_text {spec_path sizing} {
    set lines [list "* Tank inductors of the benches, per side: [generator {} $spec_path]" \
        "* l_out: output tank from each drain to vdd, resonating the drain node at f0." \
        "* l_in: gate tank from each gate to the centre tap inc, resonating the gate node at f0." \
        [format ".param l_out=%.3fn" [expr {1e9 * [dict get $sizing l_out]}]] \
        [format ".param l_in=%.3fn" [expr {1e9 * [dict get $sizing l_in]}]] ""]
    return [join $lines \n]
}

# The sizes with the figures that set them, as lines
proc henbit::size_driver::summary {spec models sizing} {
    variable design
    set w [expr {2 * acos(-1) * [dict get $spec f0]}]
    set tt [stack $spec $models $sizing tt 0]
    set ff [stack $spec $models $sizing ff_cold 0]
    set ss [stack $spec $models $sizing ss_hot 0]
    set cgd [expr {[dict get $tt m1 cgd] + [wiring g x]}]
    set share_ss [dict get [measure $spec $sizing $ss gain 1] share]
    set edge [trough_swing $spec $models $sizing $ss $share_ss [dict get $sizing r_lift] [dict get $design trough_margin]]
    set peak [peaks $models $ff [dict get $sizing share_target]]
    dict with sizing {}
    return [list "sized, in um:" \
        [format "  M1/M2 %d x %s / %s at gm/ID %.2f /V, VGS %.3f V, VDS %.3f V at tt" $m1_nf [um $m1_wf] [um $m1_l] \
            [expr {[dict get $tt m1 gm] / [dict get $tt id]}] [dict get $tt m1 vgs] [dict get $tt x]] \
        [format "  M3/M4 %d x %s / %s, VGS %.3f V at tt" $m3_nf [um $m3_wf] [um $m3_l] [dict get $tt m3 vgs]] \
        [format "  C_N %s square for Cgd %.1f fF at tt (devices at pre_layout 0 and %.1f fF of wiring)" [um $cn_side] \
            [expr {1e15 * $cgd}] [expr {1e15 * [wiring g x]}]] \
        [format "  cascode gate at %.3f vdd (Rdt %s, Rdb %s) with share %.3f (Cb %s): the ff_cold peak holds M1 at %.2f V and M3 at %.2f V" \
            [expr {[dict get $tt vcas] / [dict get $tt vdd]}] [um $rdt_l] [um $rdb_l] $share_target [um $cb_side] \
            [dict get $peak m1] [dict get $peak m3]] \
        [format "  lift R' %.0f ohm (C1 %s): the ss_hot trough's edge at a swing of %.3f V, %.2f dBm" $r_lift [um $c1_side] \
            $edge [expr {10 * log10($edge * $edge / $r_lift / 1e-3)}]] \
        [format "  Cs %s square; Rs %s, Rb %s, Rt %s and Rc %s long at %s wide; Rcm %s x %s; Cdec %s x %s" \
            [um $cs_side] [um $rs_l] [um $rb_l] [um $rt_l] [um $rc_l] [um $rb_w] [um $rcm_w] [um $rcm_l] \
            [um $cd_w] [um $cd_l]] \
        [format "  tanks l_out %.3f nH, l_in %.3f nH; replica %d finger(s) of M1, N = %d" [expr {1e9 * $l_out}] \
            [expr {1e9 * $l_in}] $rep_nf [expr {$m1_nf / $rep_nf}]]]
}
