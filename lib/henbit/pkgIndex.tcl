package ifneeded henbit 0.1 [list apply {{dir} {
    foreach file {henbit.tcl kit.tcl ngspice.tcl gmid.tcl} {
        source [file join $dir $file]
    }
    package provide henbit 0.1
}} $dir]
