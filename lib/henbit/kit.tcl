# The process kit: where it lies, its devices and its corners

package require json

namespace eval henbit::kit {
    variable name ihp-sg13g2
    # Device: polarity, the kit's name for it in its technology file, and the model's inner instance
    variable devices {
        sg13_hv_nmos {polarity 1 tech nmosHV}
        sg13_hv_pmos {polarity -1 tech pmosHV}
    }
    # Corner: section of the kit's MOS library and the specification's temperature for it
    variable corners {
        tt {section mos_tt temp 27}
        ss {section mos_ss temp 125}
        ff {section mos_ff temp -40}
    }
}

proc henbit::kit::root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc henbit::kit::path {args} {
    variable name
    return [file join [root] $name {*}$args]
}

# The MOS model library; fails where the kit is not there.
proc henbit::kit::mos_library {} {
    variable name
    set library [path libs.tech ngspice models cornerMOShv.lib]
    if {![file isfile $library]} {
        henbit::fail "no $name kit under PDK_ROOT ([root]): $library is missing"
    }
    return $library
}

proc henbit::kit::device {device} {
    variable devices
    if {![dict exists $devices $device]} {
        henbit::fail "unknown device '$device': this kit's are [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $device]
}

proc henbit::kit::corner {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        henbit::fail "unknown corner '$corner': the corners are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner]
}

# The least length and width of a device in um, from the kit's technology file.
proc henbit::kit::least {device} {
    return [bounds $device min]
}

# The longest length and width of a device in um, from the same file.
proc henbit::kit::longest {device} {
    return [bounds $device max]
}

# The techParams KEY_minL and KEY_minW (BOUND min), or KEY_maxL and KEY_maxW (BOUND max).
proc henbit::kit::bounds {device bound} {
    set file [path libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    if {![file isfile $file]} {
        henbit::fail "the kit's technology file is missing: $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} tech]} {
        henbit::fail "the kit's technology file does not parse: $file"
    }
    set key [dict get [device $device] tech]
    set values {}
    foreach what {L W} {
        set name ${key}_$bound$what
        if {![dict exists $tech techParams $name]} {
            henbit::fail "the kit's technology file gives no $name"
        }
        set text [dict get $tech techParams $name]
        if {![regexp {^([0-9]+(\.[0-9]*)?)u$} $text -> value]} {
            henbit::fail "the kit's technology file gives $name as '$text'"
        }
        lappend values $value
    }
    return $values
}

# A .param of one section of a corner library, such as rsh_rppd of res_wcs in cornerRES.lib.
proc henbit::kit::section_param {file section name} {
    variable params
    set key [list [root] $file $section $name]
    if {![info exists params($key)]} {
        set params($key) [read_section_param $file $section $name]
    }
    return $params($key)
}

proc henbit::kit::read_section_param {file section name} {
    set library [path libs.tech ngspice models $file]
    if {![file isfile $library]} {
        variable name
        henbit::fail "no $::henbit::kit::name kit under PDK_ROOT ([root]): $library is missing"
    }
    set handle [open $library]
    set text [read $handle]
    close $handle
    set inside 0
    foreach line [split $text \n] {
        set words [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)$} $words -> found]} {
            set inside [expr {$found eq $section}]
        } elseif {[regexp -nocase {^\.endl} $words]} {
            set inside 0
        } elseif {$inside && [regexp "^\\.param\\s+$name\\s*=\\s*(\\S+)\$" $words -> value]} {
            # Values such as 1.1*1.5E-15
            if {![regexp {^[0-9.eE+*-]+$} $value] || [catch {expr $value} number]} {
                henbit::fail "$library gives $name of $section as '$value'"
            }
            return [expr {double($number)}]
        }
    }
    henbit::fail "$library has no $name in section $section"
}

# Corners of the passives: the section suffix of cornerRES.lib and cornerCAP.lib for each MOS corner
proc henbit::kit::passive_section {corner} {
    return [dict get {tt typ ss wcs ff bcs} $corner]
}

# rppd: resistance in ohm of a bar L x W um at TEMP C, from the kit's model (resistors_mod.lib):
# the sheet at weff = w + 6 nm, two heads of 35 ohm um each, tc1 170 ppm/K, tc2 0.4 ppm/K2 on the
# sheet and -950 ppm/K on the heads, all about 27 C.
proc henbit::kit::rppd {corner l w temp} {
    set sheet [section_param cornerRES.lib res_[passive_section $corner] rsh_rppd]
    set dt [expr {$temp - 27.0}]
    set body [expr {$sheet * $l / ($w + 0.006) * (1 + 170e-6 * $dt + 0.4e-6 * $dt * $dt)}]
    set heads [expr {2 * 35.0 / $w * (1 - 950e-6 * $dt)}]
    return [expr {$body + $heads}]
}

# The length in um of an rppd bar of width W that gives R ohm at tt, 27 C.
proc henbit::kit::rppd_length {r w} {
    set sheet [section_param cornerRES.lib res_typ rsh_rppd]
    set l [expr {($r - 2 * 35.0 / $w) * ($w + 0.006) / $sheet}]
    if {$l <= 0} {
        henbit::fail "an rppd bar of $w um cannot be as low as $r ohm"
    }
    return $l
}

# cap_cmim: capacitance in F of a plate W x L um, from the kit's model (capacitors_mod.lib):
# the corner's area term and 40 aF per um of edge.
proc henbit::kit::cmim {corner w l} {
    set area [section_param cornerCAP.lib cap_[passive_section $corner] cap_carea]
    return [expr {$area * $w * $l + 40e-18 * 2 * ($w + $l)}]
}

# The side in um of a square cap_cmim of C farad at tt.
proc henbit::kit::cmim_side {c} {
    set area [section_param cornerCAP.lib cap_typ cap_carea]
    # area s^2 + 160e-18 s - c = 0
    set b 160e-18
    return [expr {(-$b + sqrt($b * $b + 4 * $area * $c)) / (2 * $area)}]
}

# sg13_hv_nmos: the drain junction of one finger as the kit's schematic model draws it when ad is
# not given (the subcircuit's z1 of 0.34 um beyond the gate), and as the layout draws a finger
# of the slice (0.19 um, read off the extracted devices)
proc henbit::kit::finger_junction {wf how} {
    switch -- $how {
        schematic { return [list [expr {$wf * 0.34e-12}] [expr {2 * ($wf + 0.34) * 1e-6}]] }
        drawn { return [list [expr {$wf * 0.19e-12}] [expr {($wf + 0.38) * 1e-6}]] }
    }
}

# sg13_hv_nmos: junction capacitance in F of area AREA (m2) and perimeter PERIMETER (m) at a
# reverse bias of V, from the JUNCAP parameters of the kit's model card (cjorbot, vbirbot, pbot,
# cjorsti, vbirsti, psti)
proc henbit::kit::junction {area perimeter v} {
    set v [expr {max($v, 0.0)}]
    return [expr {0.85856e-3 * $area * (1 + $v / 0.74373) ** -0.27424 \
        + 2.4557e-11 * $perimeter * (1 + $v / 1.597) ** -0.16571}]
}
