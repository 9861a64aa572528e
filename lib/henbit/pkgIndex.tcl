package ifneeded henbit 0.1 [list apply {{dir} {
    foreach file {henbit.tcl kit.tcl ngspice.tcl gmid.tcl lookup.tcl spec.tcl network.tcl size_driver.tcl size_bias.tcl trim.tcl} {
        source [file join $dir $file]
    }
    package provide henbit 0.1
}} $dir]
