* Stand-in for driver_slice with linear parts of known value, for the probe and bench decks' tests.
* Per side: the drain is 500 fF || 1 kohm (through 1 uF, so no DC), the gate 600 fF || 500 ohm
* to the bias line, a 10 mS transconductor drives each drain and another drives each tap (whose
* own load is 1 kohm to vss). Each source pin reaches its gate through 600 fF and has 10 kohm to
* vss; the centre tap inc has 100 ohm to the bias line. Nodes x1, x2, c1, c2 and xio.vcas exist
* so that the probes' prints find them.
* The reference: each drain draws 4 mA at trim code 8 and 3% of that more for each code above
* (trim3 the most significant bit, each pin at vss or vdd), and the slice draws 100 uA more from
* vdd.
.subckt driver_slice vdd vss rfinp rfinn inp inn inc outp outn rfp rfn trim0 trim1 trim2 trim3
Vbias ibias vss dc 0.88
Iref vdd vss dc 100u
Bdp outp vss i = 4m * (1 + 0.03 * ((v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / v(vdd) - 8))
Bdn outn vss i = 4m * (1 + 0.03 * ((v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / v(vdd) - 8))
Cdp outp vss 500f
Cdn outn vss 500f
Rdp outp dp_r 1k
Cdpb dp_r vss 1u
Rdn outn dn_r 1k
Cdnb dn_r vss 1u
Csp rfinp inp 600f
Csn rfinn inn 600f
Rsp rfinp vss 10k
Rsn rfinn vss 10k
Cgp inp vss 600f
Cgn inn vss 600f
Rgp inp ibias 500
Rgn inn ibias 500
Rcm inc ibias 100
Gdp outp vss inp ibias 10m
Gdn outn vss inn ibias 10m
Gtp rfp vss inp ibias 10m
Gtn rfn vss inn ibias 10m
Rtp rfp vss 1k
Rtn rfn vss 1k
Rx1 x1 vss 1k
Rx2 x2 vss 1k
Rc1 c1 vss 1k
Rc2 c2 vss 1k
Xio vdd vss standin_io
.ends driver_slice

.subckt standin_io vdd vss
Rv1 vdd vcas 1k
Rv2 vcas vss 1k
.ends standin_io
