* Tank inductors of the candidate stepup, per side, as in benches/tanks.spice.
* Tuned at tt on this netlist: make probes CORNER=tt NETLIST=study/large_signal/stepup/driver_slice.spice
* TANKS=study/large_signal/stepup/tanks.spice, l_out_nh from benches/probe_drain.sp, then l_in_nh from
* benches/probe_gate.sp with that l_out.
.param l_out=11.986n
.param l_in=2.902n
