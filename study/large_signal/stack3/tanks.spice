* Tank inductors of the candidate stack3, per side, as in benches/tanks.spice.
* Tuned at tt on this netlist: make probes CORNER=tt NETLIST=study/large_signal/stack3/driver_slice.spice
* TANKS=study/large_signal/stack3/tanks.spice, l_out_nh from benches/probe_drain.sp, then l_in_nh from
* benches/probe_gate.sp with that l_out.
.param l_out=12.401n
.param l_in=5.924n
