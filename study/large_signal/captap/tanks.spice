* Tank inductors of the candidate captap, per side, as in benches/tanks.spice.
* Tuned at tt on this netlist: make probes CORNER=tt NETLIST=study/large_signal/captap/driver_slice.spice
* TANKS=study/large_signal/captap/tanks.spice, l_out_nh from benches/probe_drain.sp, then l_in_nh from
* benches/probe_gate.sp with that l_out.
.param l_out=11.905n
.param l_in=6.925n
