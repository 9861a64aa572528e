# henbit size bias: the bias reference and its trim from spec/bias.tcl

package require cmdline

namespace eval henbit::size_bias {
    variable keys {
        itarget {1e-4 0.1 "full-scale quiescent current, A"}
        itail_tolerance {0.5 20 "band of the trimmed current, percent"}
        trim_step_max {0.5 50 "worst trim step, percent"}
        spread_max {1 10 "untrimmed spread over the nine points, a ratio"}
        vdd {1.0 5.0 "supply, V"}
        vdd_tolerance {0 0.2 "supply tolerance, a fraction"}
        temp_low {-55 175 "lowest temperature, C"}
        temp_mid {-55 175 "middle temperature, C"}
        temp_high {-55 175 "highest temperature, C"}
    }

    # The design's own choices, each explained in the reference's design record
    variable design {
        ref_wf 40.0 mn1_l 4.0 mn1_nf 1 ref_k 8 mnc_l 1.0 mp_l 5.0 mp_nf 1
        r_w 0.5 r_l 20.0 rs_units 3 r2_units 15
        cz_side 40.0 leak_w 80.0 leak_l 1.0 leak_nf 4
        su_w 0.3 su_l 10.0 su_count 4 sd_nf 2 st_w 0.3 st_l 2.0
        mh_nf 1 mb_nf 1 ma_nf 1 mf_wf 10.0 ct_l 1.0 mc_wf 50.0
        unit_w 4.0 unit_l 40.0 sum_units 26 trim_base 28 switch_w 4.0 switch_l 0.6 trim_dummy_w 8.0
        out_wf 30.0 out_l 1.0 master_nf 2 out_nf 20
    }
    # The worst step that sets trim_base, 1 / trim_base at code 0
    variable step_aim 0.036
    # The widest segment of a trim group. The layout runs a substrate tie between every two rows
    # of the trim block, so that no part of a 40 um channel lies more than LU.b's 20 um from one.
    variable segment_max 32.0
    # R2 is chosen among these counts of units
    variable r2_range {10 20}
    # The middle trim code, whose current is the untrimmed one
    variable middle 8
    variable corners {tt ss_hot ff_cold}
    variable models {
        tt {mos tt passive typ supply 0}
        ss_hot {mos ss passive wcs supply -1}
        ff_cold {mos ff passive bcs supply 1}
    }
}

proc henbit::size_bias::run {argv} {
    set options {
        {spec.arg "" "the reference's targets, Tcl set lines (spec/bias.tcl)"}
        {o.arg "" "output folder (default: build/bias)"}
        {driver.arg "" "the driver's sizes (default: build/driver/sizes.tcl)"}
    }
    if {[lindex $argv 0] in {-help --help}} {
        puts [cmdline::usage $options "henbit size bias"]
        return
    }
    while {[set status [cmdline::getopt argv {spec.arg o.arg driver.arg} option value]] == 1} {
        set given($option) $value
    }
    if {$status < 0} {
        henbit::fail $value
    }
    if {[llength $argv] > 0} {
        henbit::fail "unexpected words: $argv"
    }
    if {![info exists given(spec)] || $given(spec) eq ""} {
        henbit::fail "usage: henbit size bias -spec FILE -o DIR \[-driver FILE\]"
    }
    set root $::henbit::root
    set out [expr {[info exists given(o)] && $given(o) ne "" ? $given(o) : [file join $root build bias]}]
    set driver [expr {[info exists given(driver)] && $given(driver) ne "" ? $given(driver) : [file join $root build driver sizes.tcl]}]
    variable keys
    set spec [henbit::spec::read $given(spec) $keys]
    dict with spec {
        if {!($temp_low < $temp_mid && $temp_mid < $temp_high)} {
            henbit::fail "-spec: the temperatures must rise from temp_low to temp_mid to temp_high"
        }
    }
    set ratio [replica_ratio $driver]
    henbit::kit::mos_library

    set sizing [size $spec $ratio]
    set table [table $spec $sizing]
    set lines [report $spec $sizing $ratio $table]
    set verdict [check $spec $table]
    if {$verdict ne ""} {
        puts [join $lines \n]
        henbit::fail $verdict
    }
    write_outputs $out $given(spec) $sizing
    puts [join $lines \n]
}

# N: M1's fingers for each of the replica's, from the driver's sizes
proc henbit::size_bias::replica_ratio {path} {
    if {![file isfile $path]} {
        henbit::fail "-driver: no file $path: run henbit size driver first (make netlists)"
    }
    set interpreter [interp create -safe]
    set code [catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
        $interpreter eval $text
        list [$interpreter eval {set m1_nf}] [$interpreter eval {set rep_nf}]
    } found]
    interp delete $interpreter
    if {$code} {
        henbit::fail "-driver: $path gives no m1_nf and rep_nf: [lindex [split $found \n] 0]"
    }
    lassign $found m1_nf rep_nf
    if {![string is integer -strict $m1_nf] || ![string is integer -strict $rep_nf] || $rep_nf < 1 || $m1_nf < $rep_nf} {
        henbit::fail "-driver: $path gives m1_nf '$m1_nf' and rep_nf '$rep_nf'"
    }
    return [expr {$m1_nf / $rep_nf}]
}

# The nine points as {corner temperature}
proc henbit::size_bias::points {spec} {
    variable corners
    set found {}
    foreach corner $corners {
        foreach key {temp_low temp_mid temp_high} {
            lappend found [list $corner [dict get $spec $key]]
        }
    }
    return $found
}

# The sizes: the design's choices, the trim's base for the worst step, R2 for equal currents at
# the ends of the temperature range at tt, and MS for full scale at the middle code at tt
proc henbit::size_bias::size {spec ratio} {
    variable design
    variable step_aim
    variable r2_range
    variable middle
    set sizing $design
    dict set sizing trim_base [expr {int(ceil(1.0 / $step_aim - 1e-9))}]

    # R2: one run a count at each end of the range
    lassign $r2_range least most
    set jobs {}
    for {set units $least} {$units <= $most} {incr units} {
        dict set sizing r2_units $units
        foreach temp [list [dict get $spec temp_low] [dict get $spec temp_high]] {
            lappend jobs [list $sizing tt $temp r2_$units]
        }
    }
    set results [simulate $spec $jobs]
    set best ""
    for {set units $least} {$units <= $most} {incr units} {
        set low [lindex [dict get $results r2_$units,[dict get $spec temp_low]] $middle]
        set high [lindex [dict get $results r2_$units,[dict get $spec temp_high]] $middle]
        set gap [expr {abs($high - $low) / ($high + $low)}]
        if {$best eq "" || $gap < $best_gap} {
            set best $units
            set best_gap $gap
        }
    }
    dict set sizing r2_units $best

    # MS: the master carries the sum times (base + code) / MS
    set results [simulate $spec [list [list $sizing tt [dict get $spec temp_mid] full]]]
    set now [lindex [dict get $results full,[dict get $spec temp_mid]] $middle]
    set want [expr {1e3 * [dict get $spec itarget]}]
    dict set sizing sum_units [expr {max(1, int(round([dict get $sizing sum_units] * $now / $want)))}]
    return $sizing
}

# The tail current in mA at each of the 16 codes, at each of the nine points
proc henbit::size_bias::table {spec sizing} {
    set jobs [lmap point [points $spec] {list $sizing {*}$point [lindex $point 0]}]
    set results [simulate $spec $jobs]
    set table [dict create]
    foreach point [points $spec] {
        lassign $point corner temp
        dict set table $point [dict get $results $corner,$temp]
    }
    return $table
}

proc henbit::size_bias::report {spec sizing ratio table} {
    variable middle
    dict with sizing {}
    set lines [list "sized, in um:" \
        [format "  core: MN1 %d x %s / %s, MN2 %d of them (K = %d), cascodes at %s, PMOS mirror %d x %s / %s" \
            $mn1_nf [um $ref_wf] [um $mn1_l] [expr {$ref_k * $mn1_nf}] $ref_k [um $mnc_l] $mp_nf [um $ref_wf] [um $mp_l]] \
        [format "  rppd units %s x %s: Rs %d, R2 %d (the least difference between the currents at %g and %g C at tt)" [um $r_w] [um $r_l] \
            $rs_units $r2_units [dict get $spec temp_low] [dict get $spec temp_high]] \
        [format "  trim: MS %d units, base %d units and 1, 2, 4, 8 switched, a unit %s / %s; MS and the base in %d segments; worst step 1/%d" \
            $sum_units $trim_base [um $unit_w] [um $unit_l] [segments $sizing] $trim_base] \
        [format "  output: master %d and output %d fingers of %s / %s into the replica, N = %d" $master_nf $out_nf \
            [um $out_wf] [um $out_l] $ratio] \
        "predicted tail current (mA) at each trim code, the schematic with this reference:"]
    set header [format "%-5s" code]
    foreach point [points $spec] {
        append header [format " %13s" [lindex $point 0]/[format %g [lindex $point 1]]]
    }
    lappend lines $header
    for {set code 0} {$code < 16} {incr code} {
        set line [format "%-5d" $code]
        foreach point [points $spec] {
            set values [dict get $table $point]
            set value [lindex $values $code]
            if {$code == 0} {
                append line [format " %13.3f" $value]
            } else {
                set step [expr {100.0 * ($value / [lindex $values [expr {$code - 1}]] - 1)}]
                append line [format " %7.3f %+5.2f" $value $step]
            }
        }
        lappend lines $line
    }
    set found [format "%-5s" near]
    foreach point [points $spec] {
        lassign [nearest $spec [dict get $table $point]] code value
        append found [format " %7s %5.3f" "code $code" $value]
    }
    lappend lines $found
    set middles [lmap point [points $spec] {lindex [dict get $table $point] $middle}]
    lappend lines [format "spread at code %d: %.3f to %.3f mA, %.2f times" $middle \
        [tcl::mathfunc::min {*}$middles] [tcl::mathfunc::max {*}$middles] \
        [expr {[tcl::mathfunc::max {*}$middles] / [tcl::mathfunc::min {*}$middles]}]]
    return $lines
}

# The code whose current lies nearest itarget (the lower of two as near) and that current
proc henbit::size_bias::nearest {spec values} {
    set want [expr {1e3 * [dict get $spec itarget]}]
    set best 0
    for {set code 1} {$code < [llength $values]} {incr code} {
        if {abs([lindex $values $code] - $want) < abs([lindex $values $best] - $want)} {
            set best $code
        }
    }
    return [list $best [lindex $values $best]]
}

# The reason the table fails the spec, or nothing
proc henbit::size_bias::check {spec table} {
    variable middle
    set want [expr {1e3 * [dict get $spec itarget]}]
    set band [expr {[dict get $spec itail_tolerance] / 100.0}]
    set middles {}
    foreach point [points $spec] {
        lassign $point corner temp
        set values [dict get $table $point]
        for {set code 1} {$code < 16} {incr code} {
            set step [expr {100.0 * abs([lindex $values $code] / [lindex $values [expr {$code - 1}]] - 1)}]
            if {$step > [dict get $spec trim_step_max]} {
                return [format "the step from code %d to %d at %s, %g C is %.2f%%, more than %g%%" \
                    [expr {$code - 1}] $code $corner $temp $step [dict get $spec trim_step_max]]
            }
        }
        lassign [nearest $spec $values] code value
        if {abs($value - $want) > $band * $want} {
            return [format "no trim code reaches %g mA within %g%% at %s, %g C: the nearest, code %d, gives %.3f mA" \
                $want [dict get $spec itail_tolerance] $corner $temp $code $value]
        }
        lappend middles [lindex $values $middle]
    }
    set spread [expr {[tcl::mathfunc::max {*}$middles] / [tcl::mathfunc::min {*}$middles]}]
    if {$spread > [dict get $spec spread_max]} {
        return [format "the untrimmed spread is %.2f times, more than %g" $spread [dict get $spec spread_max]]
    }
    return ""
}

# Each job {sizing corner temperature name} as one dc sweep over the codes of the schematic with
# this reference; a dict of "name,temperature" to the 16 tail currents in mA
proc henbit::size_bias::simulate {spec jobs} {
    variable found
    set found [dict create]
    set runs {}
    foreach job $jobs {
        lassign $job sizing corner temp name
        set folder [henbit::ngspice::folder [format "bias_%s_%s_%g" $name $corner $temp]]
        lappend runs [dict create folder $folder deck [deck $spec $sizing $corner $temp] \
            done [list henbit::size_bias::collect $name,$temp]]
    }
    henbit::ngspice::run_all $runs [henbit::ngspice::cores]
    return $found
}

proc henbit::size_bias::collect {key folder log seconds} {
    variable found
    set values [lrepeat 16 ""]
    foreach line [split $log \n] {
        if {[regexp {^itail_code (\d+) (\S+)$} [string trim $line] -> code value]} {
            if {$code > 15 || ![string is double -strict $value]} {
                henbit::fail "the trim sweep printed '$line' in $folder"
            }
            lset values $code [expr {double($value)}]
        }
    }
    if {"" in $values} {
        henbit::fail "the trim sweep printed fewer than 16 codes in $folder"
    }
    dict set found $key $values
}

proc henbit::size_bias::read_file {path} {
    if {![file isfile $path]} {
        henbit::fail "a file the sizing needs is missing: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The schematic slice with this reference inline, and benches/trim.sp's circuit with a sweep
proc henbit::size_bias::deck {spec sizing corner temp} {
    variable models
    set root $::henbit::root
    set model [dict get $models $corner]
    set library [file dirname [henbit::kit::mos_library]]
    set vdd [expr {[dict get $spec vdd] * (1 + [dict get $model supply] * [dict get $spec vdd_tolerance])}]
    set bench [string map [list {$ROOT} $root] [read_file [file join $root benches trim.sp]]]
    set lines [split [string range $bench 0 [expr {[string first ".control" $bench] - 1}]] \n]
    set deck [list "henbit size bias: the tail current at every trim code, $corner at $temp C" \
        ".lib [henbit::kit::mos_library] mos_[dict get $model mos]" \
        ".lib [file join $library cornerRES.lib] res_[dict get $model passive]" \
        ".lib [file join $library cornerCAP.lib] cap_[dict get $model passive]" ".temp $temp"]
    foreach cell {drv_core drv_io replica} {
        lappend deck [read_file [file join $root cells $cell.spice]]
    }
    lappend deck [netlist_text "" $sizing]
    foreach line [split [read_file [file join $root cells driver_slice.spice]] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend deck $line
        }
    }
    lappend deck {*}[lrange $lines 1 end]
    lappend deck ".param vdd=$vdd itarget=[dict get $spec itarget]" ".control" "set num_threads=1" \
        "dc Vcode 0 15 1" "let itail_codes = -1000 * (i(Lop) + i(Lon))" "let k = 0" "while k lt 16" \
        "  let value = itail_codes\[k\]" "  echo \"itail_code \$&k \$&value\"" "  let k = k + 1" "end" \
        ".endc" ".end" ""
    return [join $deck \n]
}

proc henbit::size_bias::um {value} {
    return [henbit::size_driver::um $value]
}

proc henbit::size_bias::write_outputs {out spec_path sizing} {
    set texts [dict create bias_sizes.tcl [sizes_text $spec_path $sizing] bias_ref.spice [netlist_text $spec_path $sizing]]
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

proc henbit::size_bias::generator {spec_path} {
    return "written by bin/henbit size bias from $spec_path; do not edit"
}

proc henbit::size_bias::sizes_text {spec_path sizing} {
    variable segment_max
    dict with sizing {}
    set lines [list "# Sizes of the bias reference bias_ref, [generator $spec_path]" \
        "# Lengths in um; a count of fingers is that many instances of one width (ng=1 m=N)." \
        "" "# Core: the beta multiplier, MN2 k times MN1, each under its cascode, and the PMOS mirror" \
        "set ref_wf [um $ref_wf]" "set mn1_l [um $mn1_l]" "set mn1_nf $mn1_nf" "set ref_k $ref_k" \
        "set mnc_l [um $mnc_l]" "set mp_l [um $mp_l]" "set mp_nf $mp_nf" \
        "" "# rppd units, w x l, all alike: Rs of the core and R2 of the complementary term" \
        "set r_w [um $r_w]" "set r_l [um $r_l]" "set rs_units $rs_units" "set r2_units $r2_units" \
        "" "# Zero state: the gate lines held at their rails (cap_cmim, square) and two wide devices held off" \
        "set cz_side [um $cz_side]" "set leak_w [um $leak_w]" "set leak_l [um $leak_l]" "set leak_nf $leak_nf" \
        "" "# Start-up: a stack of long PMOS pulling the sense node up, SD (MN1's length) pulling it down," \
        "# and the start-up device ST" \
        "set su_w [um $su_w]" "set su_l [um $su_l]" "set su_count $su_count" "set sd_nf $sd_nf" \
        "set st_w [um $st_w]" "set st_l [um $st_l]" \
        "" "# Complementary term: MH feeds it from the core's gate line, MB (MN1's length) biases MA, MF" \
        "# holds MA's source-gate voltage across R2, one finger each" \
        "set mh_nf $mh_nf" "set mb_nf $mb_nf" "set ma_nf $ma_nf" "set mf_wf [um $mf_wf]" "set ct_l [um $ct_l]" \
        "" "# Proportional term: MC at the core's PMOS length, one finger" "set mc_wf [um $mc_wf]" \
        "" "# Sum and trim: MS takes the sum; the master takes trim_base units and 1, 2, 4, 8 switched units." \
        "# Each group is one device of its units' width, with a switch of the same number of units; MS and" \
        "# the base group are trim_segments such devices each, none wider than [um $segment_max] um." \
        "set unit_w [um $unit_w]" "set unit_l [um $unit_l]" "set sum_units $sum_units" "set trim_base $trim_base" \
        "set trim_segments [segments $sizing]" \
        "set switch_w [um $switch_w]" "set switch_l [um $switch_l]" "set trim_dummy_w [um $trim_dummy_w]" \
        "" "# Output mirror: the master MM and the output MO into the replica's ibias node" \
        "set out_wf [um $out_wf]" "set out_l [um $out_l]" "set master_nf $master_nf" "set out_nf $out_nf" ""]
    return [join $lines \n]
}

# Segments of MS and of the base group: the fewest that keep each within segment_max
proc henbit::size_bias::segments {sizing} {
    variable segment_max
    set widest [expr {max([dict get $sizing trim_base], [dict get $sizing sum_units]) * [dict get $sizing unit_w]}]
    return [expr {int(ceil($widest / $segment_max - 1e-9))}]
}

proc henbit::size_bias::nmos {name d g s w l count} {
    return "$name $d $g $s vss sg13_hv_nmos w=[um $w]u l=[um $l]u ng=1 m=$count"
}

proc henbit::size_bias::pmos {name d g s w l count} {
    return "$name $d $g $s vdd sg13_hv_pmos w=[um $w]u l=[um $l]u ng=1 m=$count"
}

# A chain of rppd units from A to B, the inner nodes PREFIX1, PREFIX2, ...
proc henbit::size_bias::chain {name a b prefix units w l} {
    set lines {}
    set from $a
    for {set k 1} {$k <= $units} {incr k} {
        set to [expr {$k == $units ? $b : "$prefix$k"}]
        lappend lines "X${name}_$k $from $to vss rppd w=[um $w]u l=[um $l]u b=0"
        set from $to
    }
    return $lines
}

# The subcircuit; with SPEC_PATH empty it opens without the generator's line (the sizing's own runs)
proc henbit::size_bias::netlist_text {spec_path sizing} {
    dict with sizing {}
    set first [expr {$spec_path eq "" ? "* bias_ref: a candidate of henbit size bias" : "* bias_ref: [generator $spec_path]"}]
    set mn2_nf [expr {$ref_k * $mn1_nf}]
    set segments [segments $sizing]
    set lines [list $first \
        "* The slice's bias reference (the reference's design record): a beta multiplier on rppd, a" \
        "* complementary term, a linear 4-bit trim and the output mirror into the replica's ibias node." \
        ".subckt bias_ref vdd vss trim0 trim1 trim2 trim3 iout" "" "* Beta multiplier, K = $ref_k" \
        [nmos XMN1 ngate ngate vss $ref_wf $mn1_l $mn1_nf] [nmos XMN1C ncas ncas ngate $ref_wf $mnc_l $mn1_nf] \
        [nmos XMN2 mid ngate degen $ref_wf $mn1_l $mn2_nf] [nmos XMN2C pgate ncas mid $ref_wf $mnc_l $mn2_nf] \
        [pmos XMP1 ncas pgate vdd $ref_wf $mp_l $mp_nf] [pmos XMP2 pgate pgate vdd $ref_wf $mp_l $mp_nf] \
        "* Rs, rppd units in series. Their bodies sit on the substrate, on vss." \
        {*}[chain RS degen vss degen $rs_units $r_w $r_l] "" \
        "* Zero state held" \
        "* The core's loop gain is K at zero current, so off-state leakage and a fast VDD ramp would start" \
        "* it without the start-up circuit. The gate lines ride their rails through the capacitors (top" \
        "* plate first), and two devices held off out-leak MN2 and MP1, so that only XST starts the core." \
        "XCP pgate vdd cap_cmim w=[um $cz_side]u l=[um $cz_side]u" "XCN ncas vss cap_cmim w=[um $cz_side]u l=[um $cz_side]u" \
        [pmos XLP pgate vdd vdd $leak_w $leak_l $leak_nf] [nmos XLN ngate vss vss $leak_w $leak_l $leak_nf] "" \
        "* Start-up"]
    set from vdd
    for {set k $su_count} {$k >= 1} {incr k -1} {
        set to [expr {$k == 1 ? "sense" : "pull[expr {$k - 1}]"}]
        set pull($k) [list $to $from]
        set from $to
    }
    for {set k 1} {$k <= $su_count} {incr k} {
        lassign $pull($k) drain source
        lappend lines "XSU$k $drain vss $source vdd sg13_hv_pmos w=[um $su_w]u l=[um $su_l]u ng=1 m=1"
    }
    lappend lines [nmos XSD sense ngate vss $ref_wf $mn1_l $sd_nf] \
        "XST pgate sense ncas vss sg13_hv_nmos w=[um $st_w]u l=[um $st_l]u ng=1 m=1" "" \
        "* Complementary term, VSG of MA over R2" \
        "* MH feeds this stage from the core's gate line, so it carries nothing while the core is off." \
        [pmos XMH ctop pgate vdd $ref_wf $ct_l $mh_nf] [nmos XMB cdrain ngate vss $ref_wf $mn1_l $mb_nf] \
        [pmos XMA cdrain cgate ctop $ref_wf $ct_l $ma_nf] [pmos XMF sum cdrain cgate $mf_wf $ct_l 1] \
        {*}[chain R2 ctop cgate ctat $r2_units $r_w $r_l] "" \
        "* Proportional term" [pmos XMC sum pgate vdd $mc_wf $mp_l 1] "" \
        "* Sum and trim" \
        "* Every group has its switch, the base group's held on, so that all groups see the same drain." \
        "* MS and the base group stand in segments, each of the base group's with its own switch." \
        [nmos XMS sum sum vss [expr {double($sum_units) * $unit_w / $segments}] $unit_l $segments]
    for {set k 1} {$k <= $segments} {incr k} {
        lappend lines [nmos XMT_$k unit_$k sum vss [expr {double($trim_base) * $unit_w / $segments}] $unit_l 1] \
            [nmos XWT_$k master vdd unit_$k [expr {double($trim_base) * $switch_w / $segments}] $switch_l 1]
    }
    foreach bit {0 1 2 3} {
        set count [expr {1 << $bit}]
        lappend lines [nmos XMT$bit bit$bit sum vss [expr {$count * $unit_w}] $unit_l 1] \
            [nmos XWT$bit master trim$bit bit$bit [expr {$count * $switch_w}] $switch_l 1]
    }
    lappend lines "" "* Output mirror" [pmos XMM master master vdd $out_wf $out_l $master_nf] \
        [pmos XMO iout master vdd $out_wf $out_l $out_nf] "" "* Dummies of the drawn rows, one at each end" \
        [pmos XDMO vdd vdd vdd $out_wf $out_l 2] [nmos XDMT vss vss vss $trim_dummy_w $unit_l 2] \
        ".ends bias_ref" ""
    return [join $lines \n]
}
