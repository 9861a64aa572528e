S-parameter bench of driver_slice: gain at f0, K and mu differential and common mode
* Ports: 100 ohm differential (rload) through ideal 1:1 baluns; the common-mode two-port
* uses the mixed-mode impedance rload/4 (25 ohm for rload = 100 ohm).
* Gain: |S21|^2 at f0 with the input tank (architecture section 3).
* K and mu: taken at inp/inn with no input tank, so that the tank's loss does not count
* as the slice's own (second review of the plan, case 1).
* Ideal elements live only here: sources, ports, baluns, DC blocks, tank L and its series R.

.param f0=1.75e9 q_tank=10 rload=100 itarget=8e-3 vdd=3.3
* Replica ratio: M1 has 40 fingers, the replica one, so each side carries about 40 times ibias.
* The control block scales ibias once so that the quiescent current is itarget, as the
* start-up trim does in silicon (architecture section 3).
.param nrep=40 ibq='itarget/(2*nrep)'
* Mode of the ports: dm 1 differential, 0 common mode; tank_in 1 with the input tank.
.param dm=1 tank_in=1
.param ga='dm ? 0.5 : 1' gb='dm ? -0.5 : 1' zport='dm ? rload : rload/4'
.param rin_tank='tank_in ? 2*3.14159265358979*f0*l_in/q_tank : 1e12'
.param rout_tank='2*3.14159265358979*f0*l_out/q_tank'
.include $ROOT/benches/tanks.spice

Vdd vdd 0 {vdd}
Ib vdd ibias {ibq}

Xdut vdd 0 inp inn outp outn rfp rfn ibias driver_slice

* Output tank, per side: L to vdd with its series loss
Lop outp op_r {l_out}
Rop op_r vdd {rout_tank}
Lon outn on_r {l_out}
Ron on_r vdd {rout_tank}

* Input port: ideal balun, DC blocks, input tank to ground at the port side
V1 p1 0 dc 0 ac 1 portnum 1 z0={zport}
E1a a1 0 p1 0 {ga}
E1b b1 0 p1 0 {gb}
F1a p1 0 E1a {-ga}
F1b p1 0 E1b {-gb}
Cb1a a1 inp 10n
Cb1b b1 inn 10n
Lia a1 ia_r {l_in}
Ria ia_r 0 {rin_tank}
Lib b1 ib_r {l_in}
Rib ib_r 0 {rin_tank}

* Output port: ideal balun on rfp/rfn, which the tap capacitors isolate from DC
V2 p2 0 dc 0 ac 0 portnum 2 z0={zport}
E2a rfp 0 p2 0 {ga}
E2b rfn 0 p2 0 {gb}
F2a p2 0 E2a {-ga}
F2b p2 0 E2b {-gb}

.csparam f0v={f0}
.csparam itargetv={itarget}
.csparam ibqv={ibq}

.control
set num_threads=1
* Quiescent current: the sum through both tank inductors, with no RF drive
op
let ib_trim = ibqv * itargetv / (-(i(Lop) + i(Lon)))
alterparam ibq = $&ib_trim
reset
op
let iq_ma = -1000*(i(Lop) + i(Lon))
print iq_ma
* Gain: differential, input tank in, at f0
sp lin 1 $&f0v $&f0v
let Rbase = 100
wrs2p sp_gain.s2p
* K and mu: differential, no input tank
alterparam tank_in=0
reset
sp dec 50 1e8 1e10
let Rbase = 100
wrs2p sp_dm.s2p
sp lin 1 $&f0v $&f0v
let Rbase = 100
wrs2p sp_dm_f0.s2p
* Common mode, no input tank
alterparam dm=0
reset
sp dec 50 1e8 1e10
let Rbase = 25
wrs2p sp_cm.s2p
sp lin 1 $&f0v $&f0v
let Rbase = 25
wrs2p sp_cm_f0.s2p
.endc
.end
