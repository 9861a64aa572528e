# henbit gmid: gm/ID tables of one kit device from ngspice

package require cmdline
package require csv

namespace eval henbit::gmid {
    variable columns {corner l vgs vds vsb id_w gm_id gmb_id gds_id ft cgg_w cgs_w cgd_w cdd_w vth vdsat}
    variable units {name um V V V A/m 1/V 1/V 1/V Hz F/m F/m F/m F/m V V}
    # Name, default and meaning of each option, and the default as --help shows it where it is empty
    variable options {
        {L.arg "0.45 0.6 1.0" "gate lengths, um"}
        {corners.arg "tt ss ff" "process corners"}
        {temp.arg "" "temperature in C for every corner" "each corner's own"}
        {w.arg 10 "finger width, um"}
        {nf.arg 1 "fingers"}
        {vds.arg "0.3 0.6 1.0 1.5 2.0 2.5 3.0" "drain-source voltages, V (magnitudes)"}
        {vsb.arg "0 1 2 3 4" "source-bulk voltages, V (magnitudes)"}
        {pre_layout.arg 1 "the model's pre_layout: 1 for a schematic, 0 as an extraction writes it"}
        {jobs.arg "" "workers" "the cores"}
        {o.arg "" "output folder" "build/gmid"}
        {plot "also write DEVICE_CORNER.png"}
        {help "print this and exit"}
    }
    # VGS from 0 to 3.3 V in 10 mV steps
    variable steps 330
    variable step 0.01
    # The small-signal frequency: low enough that the model is quasi-static, high enough that
    # Im(Y) of a 0.3 um wide device stands well clear of the solver's rounding
    variable frequency 1e7
}

proc henbit::gmid {argv} {
    henbit::gmid::run $argv
}

proc henbit::gmid::run {argv} {
    variable options
    set device [lindex $argv 0]
    if {$device in {-help --help}} {
        puts [help]
        return
    }
    if {$device eq "" || [string match -* $device]} {
        henbit::fail "[usage] (henbit gmid --help lists the devices and options)"
    }
    set argv [lrange $argv 1 end]
    set given [dict create]
    foreach spec $options {
        set key [string map {.arg ""} [lindex $spec 0]]
        dict set given $key [expr {[string match *.arg [lindex $spec 0]] ? [lindex $spec 1] : 0}]
    }
    set optlist [lmap spec $options {lindex $spec 0}]
    while {[set status [cmdline::getopt argv $optlist option value]] == 1} {
        dict set given $option $value
    }
    if {$status < 0} {
        henbit::fail $value
    }
    if {[dict get $given help]} {
        puts [help]
        return
    }
    if {[llength $argv] > 0} {
        henbit::fail "unexpected words: $argv"
    }
    set plan [check $device $given]
    tables $plan
    if {[dict get $plan plot]} {
        plot $plan
    }
}

proc henbit::gmid::usage {} {
    return "usage: henbit gmid DEVICE \[-OPTION VALUE ...\] \[-plot\]"
}

# The usage line, then each option with its default and meaning
proc henbit::gmid::help {} {
    variable options
    set lines [list [usage] \
        "DEVICE is one of [join [dict keys $::henbit::kit::devices] {, }]." \
        [format "%-13s %-30s %s" option default meaning]]
    foreach spec $options {
        lassign $spec name default meaning shown
        if {![string match *.arg $name]} {
            lassign $spec name meaning
            set shown off
        } elseif {$shown eq ""} {
            set shown [expr {[llength $default] > 1 ? "{$default}" : $default}]
        }
        lappend lines [format "%-13s %-30s %s" -[string map {.arg ""} $name] $shown $meaning]
    }
    return [join $lines \n]
}

# Every input checked before any run: a dict that the rest reads.
proc henbit::gmid::check {device given} {
    henbit::kit::mos_library
    set polarity [dict get [henbit::kit::device $device] polarity]
    lassign [henbit::kit::least $device] least_l least_w
    lassign [henbit::kit::longest $device] longest_l longest_w
    set lengths [henbit::numbers -L [dict get $given L]]
    foreach l $lengths {
        if {$l < $least_l - 1e-9} {
            henbit::fail "-L: $l um is below the kit's least length for $device, $least_l um"
        }
        if {$l > $longest_l + 1e-9} {
            henbit::fail "-L: $l um is above the kit's longest length for $device, $longest_l um"
        }
    }
    set corners [dict get $given corners]
    if {![string is list $corners] || [llength $corners] == 0} {
        henbit::fail "-corners: '$corners' is not a list of corners"
    }
    foreach corner $corners {
        henbit::kit::corner $corner
        if {[llength [lsearch -all -exact $corners $corner]] > 1} {
            henbit::fail "-corners: $corner is given twice"
        }
    }
    set w [henbit::number -w [dict get $given w]]
    if {$w < $least_w - 1e-9} {
        henbit::fail "-w: $w um is below the kit's least width for $device, $least_w um"
    }
    if {$w > $longest_w + 1e-9} {
        henbit::fail "-w: $w um is above the kit's greatest width for $device, $longest_w um"
    }
    set nf [dict get $given nf]
    if {![string is integer -strict $nf] || $nf < 1} {
        henbit::fail "-nf: '$nf' is not a count of fingers"
    }
    set vds [henbit::numbers -vds [dict get $given vds]]
    set vsb [henbit::numbers -vsb [dict get $given vsb]]
    foreach {option values} [list -vds $vds -vsb $vsb] {
        foreach value $values {
            if {$value < 0 || $value > 5} {
                henbit::fail "$option: $value V is outside 0 to 5 V; give magnitudes, the signs follow the device"
            }
        }
    }
    set temp [dict get $given temp]
    if {$temp ne ""} {
        set temp [henbit::number -temp $temp]
    }
    set pre_layout [dict get $given pre_layout]
    if {$pre_layout ni {0 1}} {
        henbit::fail "-pre_layout: '$pre_layout' is not 0 or 1"
    }
    set jobs [dict get $given jobs]
    if {$jobs eq ""} {
        set jobs [henbit::ngspice::cores]
    } elseif {![string is integer -strict $jobs] || $jobs < 1} {
        henbit::fail "-jobs: '$jobs' is not a count of workers"
    }
    set out [dict get $given o]
    if {$out eq ""} {
        set out [file join $::henbit::root build gmid]
    }
    set plan [dict create device $device polarity $polarity lengths $lengths corners $corners \
        w $w nf $nf vds $vds vsb $vsb temp $temp pre_layout $pre_layout jobs $jobs \
        out [file normalize $out] plot [dict get $given plot]]

    # Lengths that round to one table name
    set named [dict create]
    foreach l $lengths {
        set name [table_name $plan $l [lindex $corners 0]]
        if {[dict exists $named $name]} {
            henbit::fail "-L: [dict get $named $name] and $l um would both be written as $name"
        }
        dict set named $name $l
    }

    output_folder [dict get $plan out]
    return $plan
}

# The output folder is made and written to here, so that one that cannot be written fails
# before any run.
proc henbit::gmid::output_folder {out} {
    set path ""
    foreach part [file split $out] {
        set path [file join $path $part]
        if {[file exists $path] && ![file isdirectory $path]} {
            henbit::fail "-o: $path is a file, not a folder"
        }
    }
    if {[catch {file mkdir $out} message options]} {
        henbit::fail "-o: cannot make the folder $out: [reason $message $options]"
    }
    set probe [file join $out .henbit_gmid_[pid]]
    if {[catch {close [open $probe w]} message options]} {
        henbit::fail "-o: cannot write in $out: [reason $message $options]"
    }
    file delete $probe
}

# The system's reason for a failed file operation, without the path that Tcl's message repeats
proc henbit::gmid::reason {message options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "POSIX"} {
        return [lindex $code end]
    }
    return $message
}

# Tables at pre_layout 0 have their own names, so that both kinds can share a folder.
proc henbit::gmid::table_name {plan l corner} {
    return [format %s_L%.2f_%s%s.csv [dict get $plan device] $l $corner [pre_layout_suffix $plan]]
}

proc henbit::gmid::pre_layout_suffix {plan} {
    return [expr {[dict get $plan pre_layout] ? "" : "_pre0"}]
}

proc henbit::gmid::table_path {plan l corner} {
    return [file join [dict get $plan out] [table_name $plan $l $corner]]
}

# One ngspice job a table, all run on the workers.
proc henbit::gmid::tables {plan} {
    set jobs {}
    foreach corner [dict get $plan corners] {
        set temp [dict get $plan temp]
        if {$temp eq ""} {
            set temp [dict get [henbit::kit::corner $corner] temp]
        }
        foreach l [dict get $plan lengths] {
            set name gmid_[file rootname [table_name $plan $l $corner]]
            set table [dict create l $l corner $corner temp $temp path [table_path $plan $l $corner]]
            lappend jobs [dict create folder [henbit::ngspice::folder $name] deck [deck $plan $table] \
                done [list henbit::gmid::finish $plan $table]]
        }
    }
    henbit::ngspice::run_all $jobs [dict get $plan jobs]
}

# Three copies of the device at each VGS: one driven at its gate, one at its drain and one at
# its source. Each has its own drain source (an E copy of dref), since a node shared by hundreds
# of sources makes ngspice's AC solve many times slower.
proc henbit::gmid::deck {plan table} {
    variable steps
    variable step
    variable frequency
    set device [dict get $plan device]
    set p [dict get $plan polarity]
    set geometry [format "w=%gu l=%gu ng=%d pre_layout=%d" [expr {[dict get $plan w] * [dict get $plan nf]}] \
        [dict get $table l] [dict get $plan nf] [dict get $plan pre_layout]]
    set corner [henbit::kit::corner [dict get $table corner]]
    set lines [list "henbit gmid: $device, l [dict get $table l] um, [dict get $table corner] at [dict get $table temp] C"]
    lappend lines ".lib [henbit::kit::mos_library] [dict get $corner section]" ".temp [dict get $table temp]"
    lappend lines "Vdref dref 0 dc 0" "Vbulk b 0 dc 0"
    for {set k 0} {$k <= $steps} {incr k} {
        set vgs [signed %.3f [expr {$p * $k * $step}]]
        lappend lines "Vg$k g$k 0 dc $vgs ac 1" "Em$k m$k 0 dref 0 1" "Xg$k m$k g$k 0 b $device $geometry"
        lappend lines "Vh$k h$k 0 dc $vgs" "Ed$k e$k 0 dref 0 1" "Va$k a$k e$k dc 0 ac 1" \
            "Xd$k a$k h$k 0 b $device $geometry"
        lappend lines "Vt$k t$k 0 dc $vgs" "Es$k u$k 0 dref 0 1" "Vs$k s$k 0 dc 0 ac 1" \
            "Xs$k u$k t$k s$k b $device $geometry"
    }
    # Only these vectors are kept: each analysis then writes a small raw file at once, where
    # wrdata of a thousand names took seconds. The ops run first and the .acs after them, so that
    # no .ac asks the models for their operating-point values, which made each .ac about a quarter
    # slower.
    lappend lines ".control" "set num_threads=1"
    for {set k 0} {$k <= $steps} {incr k} {
        lappend lines "save i(em$k) @n.xg$k.n$device\[vth\] @n.xg$k.n$device\[vdss\]"
    }
    foreach analysis {op ac} {
        if {$analysis eq "ac"} {
            lappend lines "delete all"
            for {set k 0} {$k <= $steps} {incr k} {
                lappend lines "save i(em$k) i(vg$k) i(va$k) i(vh$k) i(vt$k) i(es$k)"
            }
        }
        set index 0
        foreach vsb [dict get $plan vsb] {
            foreach vds [dict get $plan vds] {
                # The source sits at 0 V, so the bulk is at -VSB.
                lappend lines "alter Vdref dc = [expr {$p * $vds}]" "alter Vbulk dc = [expr {-$p * $vsb}]"
                if {$analysis eq "op"} {
                    lappend lines "op" "write op_$index.raw"
                } else {
                    lappend lines "ac lin 1 $frequency $frequency" "write ac_$index.raw"
                }
                lappend lines "destroy all"
                incr index
            }
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# The vectors of an ngspice binary raw file of one point: name to value, a complex one as a pair.
proc henbit::gmid::read_raw {file} {
    set where "[file tail $file] in [file dirname $file]"
    if {![file isfile $file]} {
        henbit::fail "ngspice wrote no $where"
    }
    set handle [open $file rb]
    set data [read $handle]
    close $handle
    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        henbit::fail "$where has no binary data"
    }
    set header [split [string range $data 0 [expr {$marker - 1}]] \n]
    set fields [dict create]
    foreach line $header {
        if {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            dict set fields $key $value
        }
    }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $fields $key]} {
            henbit::fail "$where has no '$key' line"
        }
    }
    set count [dict get $fields {No. Variables}]
    set width [expr {[dict get $fields Flags] eq "complex" ? 2 : 1}]
    if {[dict get $fields {No. Points}] != 1} {
        henbit::fail "$where holds [dict get $fields {No. Points}] points, not 1"
    }
    set start [lsearch -exact $header Variables:]
    set names [lmap line [lrange $header [expr {$start + 1}] [expr {$start + $count}]] {lindex $line 1}]
    binary scan [string range $data [expr {$marker + 8}] end] q* values
    if {[llength $names] != $count || [llength $values] != $count * $width} {
        henbit::fail "$where holds [llength $values] values for $count vectors"
    }
    set vectors [dict create]
    set at 0
    foreach name $names {
        dict set vectors [string tolower $name] [lrange $values $at [expr {$at + $width - 1}]]
        incr at $width
    }
    return $vectors
}

# A value in FORMAT, with no sign on a zero.
proc henbit::gmid::signed {format value} {
    return [format $format [expr {$value == 0 ? 0.0 : $value}]]
}

# The rows of one table from the run's files; every point must be there.
proc henbit::gmid::rows {plan table folder} {
    variable steps
    variable step
    variable frequency
    set p [dict get $plan polarity]
    set device [dict get $plan device]
    set width [expr {[dict get $plan w] * [dict get $plan nf] * 1e-6}]
    set w [expr {2 * acos(-1) * $frequency}]
    set rows {}
    set index 0
    foreach vsb [dict get $plan vsb] {
        foreach vds [dict get $plan vds] {
            set op [read_raw [file join $folder op_$index.raw]]
            set ac [read_raw [file join $folder ac_$index.raw]]
            for {set k 0} {$k <= $steps} {incr k} {
                set vth_name v(@n.xg$k.n$device\[vth\])
                set vdsat_name v(@n.xg$k.n$device\[vdss\])
                foreach name [list i(em$k) $vth_name $vdsat_name] {
                    if {![dict exists $op $name]} {
                        henbit::fail "ngspice returned fewer points than asked in $folder: no $name"
                    }
                }
                foreach name [list i(vg$k) i(em$k) i(va$k) i(vh$k) i(vt$k) i(es$k)] {
                    if {![dict exists $ac $name] || [llength [dict get $ac $name]] != 2} {
                        henbit::fail "ngspice returned fewer points than asked in $folder: no complex $name"
                    }
                }

                # Each source's current is the current out of the device's terminal
                set id [expr {-$p * [dict get $op i(em$k)]}]
                lassign [dict get $ac i(vg$k)] gate_re gate_im
                lassign [dict get $ac i(em$k)] gm_re gm_im
                lassign [dict get $ac i(va$k)] dd_re dd_im
                lassign [dict get $ac i(vh$k)] gd_re gd_im
                lassign [dict get $ac i(vt$k)] gs_re gs_im
                lassign [dict get $ac i(es$k)] ds_re ds_im
                if {$id <= 0} {
                    henbit::fail "the drain current is $id A at VGS [expr {$p * $k * $step}] V, VDS [expr {$p * $vds}] V in $folder"
                }

                # Driving every terminal at once moves no current, so the current out of the drain
                # with the source driven is gm + gds + gmb.
                set gm [expr {-$gm_re}]
                set gds [expr {-$dd_re}]
                set gmb [expr {$ds_re - $gm - $gds}]
                set cgg [expr {-$gate_im / $w}]
                set cgs [expr {$gs_im / $w}]
                set cgd [expr {$gd_im / $w}]
                set cdd [expr {-$dd_im / $w}]
                # PSP gives a PMOS threshold and saturation voltage as positive; the table gives
                # them the device's sign.
                set vth [expr {$p * [dict get $op $vth_name]}]
                set vdsat [expr {$p * [dict get $op $vdsat_name]}]
                set ft [expr {$cgg > 0 ? $gm / (2 * acos(-1) * $cgg) : 0.0}]
                lappend rows [list [dict get $table corner] [format %g [dict get $table l]] \
                    [signed %.3f [expr {$p * $k * $step}]] [signed %g [expr {$p * $vds}]] \
                    [signed %g [expr {$p * $vsb}]] [format %.6g [expr {$id / $width}]] \
                    [format %.6g [expr {$gm / $id}]] [format %.6g [expr {$gmb / $id}]] \
                    [format %.6g [expr {$gds / $id}]] [format %.6g $ft] \
                    [format %.6g [expr {$cgg / $width}]] [format %.6g [expr {$cgs / $width}]] \
                    [format %.6g [expr {$cgd / $width}]] [format %.6g [expr {$cdd / $width}]] \
                    [format %.6g $vth] [format %.6g $vdsat]]
            }
            incr index
        }
    }
    return $rows
}

# Writes a finished table under a temporary name and moves it into place whole.
proc henbit::gmid::finish {plan table folder log seconds} {
    variable columns
    variable units
    variable frequency
    set rows [rows $plan $table $folder]
    set corner [henbit::kit::corner [dict get $table corner]]
    set path [dict get $table path]
    set lines [list "# henbit gmid table, written by bin/henbit; do not edit" \
        "# device: [dict get $plan device]" \
        "# geometry: [dict get $plan nf] finger(s) of w [dict get $plan w] um, l [dict get $table l] um" \
        "# pre_layout: [dict get $plan pre_layout]" \
        "# corner: [dict get $table corner] at [dict get $table temp] C" \
        "# kit: $::henbit::kit::name under [henbit::kit::root], model file [henbit::kit::mos_library] section [dict get $corner section]" \
        "# capacitances: Im(Y) / (2 pi f) of an .ac at [format %g $frequency] Hz, the gate's current with the gate, source or drain driven and the drain's with the drain driven, overlap and junction included; ft = gm / (2 pi cgg)" \
        "# units: [join [lmap name $columns unit $units {string cat $name " " $unit}] {, }]" \
        [csv::join $columns]]
    foreach row $rows {
        lappend lines [csv::join $row]
    }
    set where "[file tail $path] in [file dirname $path]"
    # file rename would move the table into a folder of its name
    if {[file isdirectory $path]} {
        henbit::fail "cannot write $where: a folder of that name is in the way"
    }
    set part $path.part
    if {[catch {open $part w} handle options]} {
        henbit::fail "cannot write $where: [reason $handle $options]"
    }
    if {[catch {
        puts $handle [join $lines \n]
        close $handle
        file rename -force $part $path
    } message options]} {
        catch {close $handle}
        file delete $part
        henbit::fail "cannot write $where: [reason $message $options]"
    }
    puts stderr [format "henbit gmid: %s, %s points in %.1f s" [file tail $path] [llength $rows] $seconds]
}

# gm/ID against ID/W and ft against gm/ID, one curve per L, with the project's matplotlib.
proc henbit::gmid::plot {plan} {
    set python [file join $::henbit::root venv bin python]
    if {![file executable $python]} {
        henbit::fail "-plot needs the project's venv: run make venv"
    }
    set vds [lindex [lsort -real [dict get $plan vds]] [expr {[llength [dict get $plan vds]] / 2}]]
    set vsb [lindex [dict get $plan vsb] 0]
    foreach corner [dict get $plan corners] {
        set tables [lmap l [dict get $plan lengths] {table_path $plan $l $corner}]
        set png [file join [dict get $plan out] [dict get $plan device]_$corner[pre_layout_suffix $plan].png]
        if {[catch {exec $python [file join $::henbit::root lib henbit plot_gmid.py] --png $png \
                --vds [expr {[dict get $plan polarity] * $vds}] --vsb [expr {[dict get $plan polarity] * $vsb}] \
                {*}$tables 2>@1} message]} {
            set lines [lsearch -all -inline -not -exact [split [string trim $message] \n] "child process exited abnormally"]
            henbit::fail "the plot of $corner failed: [lindex $lines end]"
        }
        puts stderr "henbit gmid: [file tail $png]"
    }
}
