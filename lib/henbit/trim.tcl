# henbit trim: the start-up trim search of benches/trim.sp at one corner and temperature

package require cmdline
package require json::write

namespace eval henbit::trim {
    # The supply step of each kit corner, as the specification pairs them
    variable supply {tt 0 ss -1 ff 1}
    variable passives {tt typ ss wcs ff bcs}
}

proc henbit::trim {argv} {
    henbit::trim::run $argv
}

proc henbit::trim::run {argv} {
    variable supply
    set options {
        {corner.arg "" "process corner: tt, ss or ff"}
        {temp.arg "" "temperature in C at start-up"}
        {netlist.arg "" "the slice's netlist (default: cells/driver_slice.spice)"}
        {spec.arg "" "the driver's targets for vdd and itarget (default: spec/driver.tcl)"}
    }
    if {[lindex $argv 0] in {-help --help}} {
        puts [cmdline::usage $options "henbit trim"]
        return
    }
    while {[set status [cmdline::getopt argv {corner.arg temp.arg netlist.arg spec.arg} option value]] == 1} {
        set given($option) $value
    }
    if {$status < 0} {
        henbit::fail $value
    }
    if {[llength $argv] > 0} {
        henbit::fail "unexpected words: $argv"
    }
    foreach key {corner temp} {
        if {![info exists given($key)] || $given($key) eq ""} {
            henbit::fail "usage: henbit trim -corner tt|ss|ff -temp C \[-netlist FILE\] \[-spec FILE\]"
        }
    }
    set corner $given(corner)
    henbit::kit::corner $corner
    set temp [henbit::number -temp $given(temp)]
    if {$temp < -55 || $temp > 175} {
        henbit::fail "-temp: $temp C is outside -55 to 175 C"
    }
    set root $::henbit::root
    set netlist [expr {[info exists given(netlist)] && $given(netlist) ne "" ? $given(netlist) : [file join $root cells driver_slice.spice]}]
    if {![file isfile $netlist]} {
        henbit::fail "-netlist: no file $netlist"
    }
    set spec_path [expr {[info exists given(spec)] && $given(spec) ne "" ? $given(spec) : [file join $root spec driver.tcl]}]
    set spec [henbit::spec::read $spec_path $::henbit::size_driver::keys]
    set vdd [expr {[dict get $spec vdd] * (1 + [dict get $supply $corner] * [dict get $spec vdd_tolerance])}]

    set plan [dict create corner $corner temp $temp vdd $vdd itarget [dict get $spec itarget] \
        netlist [file normalize $netlist]]
    set name [format "trim_%s_%g" $corner $temp]
    set job [dict create folder [henbit::ngspice::folder $name] deck [deck $plan] \
        done [list henbit::trim::finish $plan [file join $root build runs $name]]]
    henbit::ngspice::run_all [list $job] 1
}

# The trim bench as signoff runs it: the corner's models and temperature, the slice, the bench's
# body, the corner's supply and the spec's itarget
proc henbit::trim::deck {plan} {
    variable passives
    set bench [file join $::henbit::root benches trim.sp]
    if {![file isfile $bench]} {
        henbit::fail "the trim bench is missing: $bench"
    }
    set handle [open $bench]
    set lines [split [string map [list {$ROOT} $::henbit::root] [read $handle]] \n]
    close $handle
    set corner [dict get $plan corner]
    set models [file dirname [henbit::kit::mos_library]]
    set section [dict get $passives $corner]
    set deck [list [lindex $lines 0] \
        ".lib [henbit::kit::mos_library] [dict get [henbit::kit::corner $corner] section]" \
        ".lib [file join $models cornerRES.lib] res_$section" ".lib [file join $models cornerCAP.lib] cap_$section" \
        ".temp [dict get $plan temp]" ".include [dict get $plan netlist]"]
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend deck $line
        }
    }
    lappend deck ".param vdd=[dict get $plan vdd] itarget=[dict get $plan itarget]" ".end" ""
    return [join $deck \n]
}

# The figures of the bench's log, the report beside the run
proc henbit::trim::finish {plan out folder log seconds} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(trim_code|itail_ma|itail_untrimmed_ma|itail_drift_ma)\s*=\s*(\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                henbit::fail "the trim bench printed '$line' in $folder"
            }
            dict lappend figures $name $value
        }
    }
    foreach {name count} {trim_code 1 itail_ma 1 itail_untrimmed_ma 1 itail_drift_ma 3} {
        if {![dict exists $figures $name] || [llength [dict get $figures $name]] != $count} {
            henbit::fail "the trim bench printed no $name in $folder"
        }
    }
    set code [expr {int(round([dict get $figures trim_code]))}]
    set report [json::write object \
        corner [json::write string [dict get $plan corner]] temp [dict get $plan temp] vdd [dict get $plan vdd] \
        netlist [json::write string [dict get $plan netlist]] bench [json::write string benches/trim.sp] \
        trim_code $code itail_ma [dict get $figures itail_ma] \
        itail_untrimmed_ma [dict get $figures itail_untrimmed_ma] \
        itail_drift_ma [json::write array {*}[dict get $figures itail_drift_ma]] \
        drift_temps [json::write array -40 27 125]]
    if {[catch {
        file mkdir $out
        set handle [open [file join $out report.json.part] w]
        puts $handle $report
        close $handle
        file rename -force [file join $out report.json.part] [file join $out report.json]
    } message]} {
        henbit::fail "the report cannot be written in $out: $message"
    }
    puts [format "henbit trim: %s at %g C, %.3f V: code %d, %.3f mA (untrimmed %.3f mA); %s" [dict get $plan corner] \
        [dict get $plan temp] [dict get $plan vdd] $code [dict get $figures itail_ma] \
        [dict get $figures itail_untrimmed_ma] [file join $out report.json]]
}
