# henbit gmid: gm/ID tables of one kit device from ngspice

package require cmdline
package require csv

namespace eval henbit::gmid {
    variable columns {vgs vds vsb id_w gm_id gds_id ft cgg_w cgd_w cdd_w vth}
    variable units {V V V A/m 1/V 1/V Hz F/m F/m F/m V}
    variable options {
        {L.arg "0.45 0.6 1.0" "gate lengths, um"}
        {corners.arg "tt ss ff" "process corners"}
        {temp.arg "" "temperature in C for every corner (default: the specification's for each)"}
        {w.arg 10 "finger width, um"}
        {nf.arg 1 "fingers"}
        {vds.arg "0.3 0.6 1.0 1.5 2.0 2.5 3.0" "drain-source voltages, V (magnitudes)"}
        {vsb.arg "0 1 2 3 4" "source-bulk voltages, V (magnitudes)"}
        {jobs.arg "" "workers (default: the cores)"}
        {o.arg "" "output folder (default: build/gmid)"}
        {plot "also write DEVICE_CORNER.png"}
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
    if {$device eq "" || [string match -* $device]} {
        henbit::fail "usage: henbit gmid DEVICE \[-L {L ...}\] \[-corners {tt ss ff}\] \[-temp T\] \[-w W\] \[-nf N\] \[-vds {...}\] \[-vsb {...}\] \[-jobs N\] \[-o DIR\] \[-plot\]"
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
    if {[llength $argv] > 0} {
        henbit::fail "unexpected words: $argv"
    }
    set plan [check $device $given]
    tables $plan
    if {[dict get $plan plot]} {
        plot $plan
    }
}

# Every input checked before any run: a dict that the rest reads.
proc henbit::gmid::check {device given} {
    variable steps
    henbit::kit::mos_library
    set polarity [dict get [henbit::kit::device $device] polarity]
    lassign [henbit::kit::least $device] least_l least_w
    set lengths [henbit::numbers -L [dict get $given L]]
    foreach l $lengths {
        if {$l < $least_l - 1e-9} {
            henbit::fail "-L: $l um is below the kit's least length for $device, $least_l um"
        }
    }
    set corners [dict get $given corners]
    if {![string is list $corners] || [llength $corners] == 0} {
        henbit::fail "-corners: '$corners' is not a list of corners"
    }
    foreach corner $corners {
        henbit::kit::corner $corner
    }
    set w [henbit::number -w [dict get $given w]]
    if {$w < $least_w - 1e-9} {
        henbit::fail "-w: $w um is below the kit's least width for $device, $least_w um"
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
    return [dict create device $device polarity $polarity lengths $lengths corners $corners \
        w $w nf $nf vds $vds vsb $vsb temp $temp jobs $jobs out [file normalize $out] \
        plot [dict get $given plot]]
}

proc henbit::gmid::table_path {plan l corner} {
    return [file join [dict get $plan out] [format %s_L%.2f_%s.csv [dict get $plan device] $l $corner]]
}

# One ngspice job a table, all run on the workers.
proc henbit::gmid::tables {plan} {
    file mkdir [dict get $plan out]
    set jobs {}
    foreach corner [dict get $plan corners] {
        set temp [dict get $plan temp]
        if {$temp eq ""} {
            set temp [dict get [henbit::kit::corner $corner] temp]
        }
        foreach l [dict get $plan lengths] {
            set name [format gmid_%s_L%.2f_%s [dict get $plan device] $l $corner]
            set table [dict create l $l corner $corner temp $temp path [table_path $plan $l $corner]]
            lappend jobs [dict create folder [henbit::ngspice::folder $name] deck [deck $plan $table] \
                done [list henbit::gmid::finish $plan $table]]
        }
    }
    henbit::ngspice::run_all $jobs [dict get $plan jobs]
}

# Both copies of the device at each VGS: one driven at its gate, one at its drain. Each has its
# own drain source (an E copy of dref), since a node shared by hundreds of sources makes
# ngspice's AC solve many times slower.
proc henbit::gmid::deck {plan table} {
    variable steps
    variable step
    variable frequency
    set device [dict get $plan device]
    set p [dict get $plan polarity]
    set geometry [format "w=%gu l=%gu ng=%d" [expr {[dict get $plan w] * [dict get $plan nf]}] \
        [dict get $table l] [dict get $plan nf]]
    set corner [henbit::kit::corner [dict get $table corner]]
    set lines [list "henbit gmid: $device, l [dict get $table l] um, [dict get $table corner] at [dict get $table temp] C"]
    lappend lines ".lib [henbit::kit::mos_library] [dict get $corner section]" ".temp [dict get $table temp]"
    lappend lines "Vdref dref 0 dc 0" "Vbulk b 0 dc 0"
    for {set k 0} {$k <= $steps} {incr k} {
        set vgs [signed %.3f [expr {$p * $k * $step}]]
        lappend lines "Vg$k g$k 0 dc $vgs ac 1" "Em$k m$k 0 dref 0 1" "Xg$k m$k g$k 0 b $device $geometry"
        lappend lines "Vh$k h$k 0 dc $vgs" "Ed$k e$k 0 dref 0 1" "Va$k a$k e$k dc 0 ac 1" \
            "Xd$k a$k h$k 0 b $device $geometry"
    }
    # Only these vectors are kept: each analysis then writes a small raw file at once, where
    # wrdata of a thousand names took seconds.
    for {set k 0} {$k <= $steps} {incr k} {
        lappend lines ".save i(em$k) @n.xg$k.n$device\[vth\] i(vg$k) i(va$k) i(vh$k)"
    }
    lappend lines ".control" "set num_threads=1"
    set index 0
    foreach vsb [dict get $plan vsb] {
        foreach vds [dict get $plan vds] {
            # The source sits at 0 V, so the bulk is at -VSB.
            lappend lines "alter Vdref dc = [expr {$p * $vds}]" "alter Vbulk dc = [expr {-$p * $vsb}]"
            lappend lines "op" "write op_$index.raw" "ac lin 1 $frequency $frequency" "write ac_$index.raw" \
                "destroy all"
            incr index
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
proc henbit::gmid::rows {plan folder} {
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
                foreach name [list i(em$k) v(@n.xg$k.n$device\[vth\])] {
                    if {![dict exists $op $name]} {
                        henbit::fail "ngspice returned fewer points than asked in $folder: no $name"
                    }
                }
                foreach name [list i(vg$k) i(em$k) i(va$k) i(vh$k)] {
                    if {![dict exists $ac $name] || [llength [dict get $ac $name]] != 2} {
                        henbit::fail "ngspice returned fewer points than asked in $folder: no complex $name"
                    }
                }
                # Currents into the device's terminals
                set id [expr {-$p * [dict get $op i(em$k)]}]
                lassign [dict get $ac i(vg$k)] gate_re gate_im
                lassign [dict get $ac i(em$k)] gm_re gm_im
                lassign [dict get $ac i(va$k)] dd_re dd_im
                lassign [dict get $ac i(vh$k)] gd_re gd_im
                if {$id <= 0} {
                    henbit::fail "the drain current is $id A at VGS [expr {$p * $k * $step}] V, VDS [expr {$p * $vds}] V in $folder"
                }
                set gm [expr {-$gm_re}]
                set gds [expr {-$dd_re}]
                set cgg [expr {-$gate_im / $w}]
                set cgd [expr {$gd_im / $w}]
                set cdd [expr {-$dd_im / $w}]
                # PSP gives a PMOS threshold as positive; the table gives it the device's sign.
                set vth [expr {$p * [dict get $op v(@n.xg$k.n$device\[vth\])]}]
                set ft [expr {$cgg > 0 ? $gm / (2 * acos(-1) * $cgg) : 0.0}]
                lappend rows [list [signed %.3f [expr {$p * $k * $step}]] [signed %g [expr {$p * $vds}]] \
                    [signed %g [expr {$p * $vsb}]] [format %.6g [expr {$id / $width}]] \
                    [format %.6g [expr {$gm / $id}]] [format %.6g [expr {$gds / $id}]] [format %.6g $ft] \
                    [format %.6g [expr {$cgg / $width}]] [format %.6g [expr {$cgd / $width}]] \
                    [format %.6g [expr {$cdd / $width}]] [format %.6g $vth]]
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
    set rows [rows $plan $folder]
    set corner [henbit::kit::corner [dict get $table corner]]
    set path [dict get $table path]
    set lines [list "# henbit gmid table, written by bin/henbit; do not edit" \
        "# device: [dict get $plan device]" \
        "# geometry: [dict get $plan nf] finger(s) of w [dict get $plan w] um, l [dict get $table l] um" \
        "# corner: [dict get $table corner] at [dict get $table temp] C" \
        "# kit: $::henbit::kit::name under [henbit::kit::root], model file [henbit::kit::mos_library] section [dict get $corner section]" \
        "# capacitances: Im(Y) / (2 pi f) of an .ac at [format %g $frequency] Hz, overlap and junction included; ft = gm / (2 pi cgg)" \
        "# units: [join [lmap name $columns unit $units {string cat $name " " $unit}] {, }]" \
        [csv::join $columns]]
    foreach row $rows {
        lappend lines [csv::join $row]
    }
    set part $path.part
    set handle [open $part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $part $path
    file delete {*}[glob -nocomplain -directory $folder *.raw]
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
        set png [file join [dict get $plan out] [dict get $plan device]_$corner.png]
        if {[catch {exec $python [file join $::henbit::root lib henbit plot_gmid.py] --png $png \
                --vds [expr {[dict get $plan polarity] * $vds}] --vsb [expr {[dict get $plan polarity] * $vsb}] \
                {*}$tables 2>@1} message]} {
            set lines [lsearch -all -inline -not -exact [split [string trim $message] \n] "child process exited abnormally"]
            henbit::fail "the plot of $corner failed: [lindex $lines end]"
        }
        puts stderr "henbit gmid: [file tail $png]"
    }
}
