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
    set file [path libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    if {![file isfile $file]} {
        henbit::fail "the kit's technology file is missing: $file"
    }
    set handle [open $file]
    set tech [json::json2dict [read $handle]]
    close $handle
    set key [dict get [device $device] tech]
    set least {}
    foreach what {L W} {
        set text [dict get $tech techParams ${key}_min$what]
        if {![regexp {^([0-9.]+)u$} $text -> value]} {
            henbit::fail "the kit's technology file gives ${key}_min$what as '$text'"
        }
        lappend least $value
    }
    return $least
}
