* Stand-in for driver_slice whose reference starts with a time constant of known value, for the
* start-up bench's tests. The node run charges from vdd through 5 kohm and 1 nF (5 us), and each
* drain draws 4 mA at trim code 8 and 3% more a code, in proportion to v(run) / v(vdd). In an op,
* run sits at vdd, so the op carries the whole current.
.subckt driver_slice vdd vss rfinp rfinn inp inn inc outp outn rfp rfn trim0 trim1 trim2 trim3
Rrun vdd run 5k
Crun run vss 1n
Bdp outp vss i = 4m * (1 + 0.03 * ((v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / max(v(vdd), 1m) - 8)) * v(run) / max(v(vdd), 1m)
Bdn outn vss i = 4m * (1 + 0.03 * ((v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / max(v(vdd), 1m) - 8)) * v(run) / max(v(vdd), 1m)
Rgp inp vss 1k
Rgn inn vss 1k
Rcm inc vss 1k
Rsp rfinp vss 10k
Rsn rfinn vss 10k
Rtp rfp vss 1k
Rtn rfn vss 1k
.ends driver_slice
