* Tank inductors of the candidate stepup_q8, per side, as in benches/tanks.spice.
* Tuned at tt on this netlist: make probes CORNER=tt NETLIST=study/large_signal/stepup_q8/driver_slice.spice
* TANKS=study/large_signal/stepup_q8/tanks.spice, l_out_nh from benches/probe_drain.sp, then l_in_nh from
* benches/probe_gate.sp with that l_out.
.param l_out=11.995n
.param l_in=2.999n
