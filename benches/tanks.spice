* Tank inductors of the benches, per side: written by bin/henbit size driver from spec/driver.tcl; do not edit
* l_out: output tank from each drain to vdd, resonating the drain node at f0.
* l_in: gate tank from each gate to the centre tap inc, resonating the gate node at f0.
.param l_out=12.130n
.param l_in=6.101n
