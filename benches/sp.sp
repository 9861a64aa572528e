S-parameter bench of driver_slice: gain at f0, K and mu differential and common mode
* Ports: 100 ohm differential (rload) through ideal 1:1 baluns on the source pins rfinp/rfinn and
* the taps rfp/rfn; the common-mode two-port uses the mixed-mode impedance rload/4 (25 ohm for
* rload = 100 ohm).
* Gain: |S21|^2 at f0 with the gate tank at q_tank (architecture section 3).
* K, mu and their common-mode twins: the gate tank lossless, its L kept, so that the tank's loss
* does not count as the slice's own (review of the input network, I-3).
* Ideal elements live only here: sources, ports, baluns, tank L and its series R.

.param f0=1.75e9 q_tank=10 rload=100 itarget=8e-3 vdd=3.3
.param rin_tank='2*3.14159265358979*f0*l_in/q_tank'
.param rout_tank='2*3.14159265358979*f0*l_out/q_tank'
.include $ROOT/benches/tanks.spice
.include $ROOT/benches/trim_code.spice

Vdd vdd 0 {vdd}

Xdut vdd 0 rfinp rfinn inp inn inc outp outn rfp rfn trim0 trim1 trim2 trim3 driver_slice

* Output tank, per side: L to vdd with its series loss
Lop outp op_r {l_out}
Rop op_r vdd {rout_tank}
Lon outn on_r {l_out}
Ron on_r vdd {rout_tank}

* Gate tank, per side from each gate to the centre tap inc: L with its series loss. The gates
* take their DC through it from inc.
Lgp inp gp_r {l_in}
Rgp gp_r inc {rin_tank}
Lgn inn gn_r {l_in}
Rgn gn_r inc {rin_tank}

* Input port: ideal 1:1 balun straight onto the source pins (differential as written; the control
* block turns it to common mode). Each pin has its own DC path to vss in the slice, so the
* balun's 0 V meets no DC and needs no block.
V1 p1 0 dc 0 ac 1 portnum 1 z0={rload}
E1a rfinp 0 p1 0 0.5
E1b rfinn 0 p1 0 -0.5
F1a p1 0 E1a -0.5
F1b p1 0 E1b 0.5

* Output port: ideal 1:1 balun on rfp/rfn, which the tap capacitors isolate from the drains' DC
V2 p2 0 dc 0 ac 0 portnum 2 z0={rload}
E2a rfp 0 p2 0 0.5
E2b rfn 0 p2 0 -0.5
F2a p2 0 E2a -0.5
F2b p2 0 E2b 0.5

.csparam f0v={f0}
.csparam itargetv={itarget}
.csparam rdm={rload}
.csparam rcm={rload/4}

* The operating point of the extracted slice needs gmin stepping, which once landed on a false
* solution (1.8 A from vdd, vcas at -1.9e17 V) after an element changed. A 1 Tohm shunt on every
* node steadies it (3 pA at 3.3 V), elements change by alter rather than alterparam and reset,
* and each run checks the quiescent current again and stops with an error where it moved.
.option rshunt=1e12
* The default solver: with KLU, the operating point of every sp analysis fell back on ngspice's
* transient op in signoff's runs of 2026-12-21, and at tt, -40 C it landed on another current.

.control
set num_threads=1
* Trim search, as the slice's start-up does: the quiescent current at every trim code, then the
* code nearest itarget (the lower of two as near), set by alter without a reset (review finding
* S-5). Comparisons in let take lt and gt: < and > there redirect the output.
dc Vcode 0 15 1
let itail_codes = -(i(Lop) + i(Lon))
let miss = abs(itail_codes - itargetv)
let trim_code = 0
let k = 1
while k lt 16
  if miss[k] lt miss[trim_code]
    let trim_code = k
  end
  let k = k + 1
end
print trim_code
let iq_found = 1000 * itail_codes[trim_code]
set iq_found = $&iq_found
alter Vcode dc = $&trim_code
* Quiescent current: the sum through both tank inductors, with no RF drive
op
let iq_ma = -1000*(i(Lop) + i(Lon))
print iq_ma
if abs(iq_ma - $iq_found) gt 0.01 * $iq_found
  echo "Error: the operating point at the trim code moved from the search's"
  quit 1
end
set iq_ref = $&iq_ma
* Gain: differential, gate tank at q_tank, at f0
sp lin 1 $&f0v $&f0v
let Rbase = rdm
wrs2p sp_gain.s2p
* K and mu: differential, gate tank lossless (a milliohm of series R against 67 ohm of reactance)
alter Rgp = 1e-3
alter Rgn = 1e-3
op
let iq_now = -1000*(i(Lop) + i(Lon))
if abs(iq_now - $iq_ref) > 0.01 * $iq_ref
  echo "Error: the operating point moved after the gate tank's loss was taken out"
  quit 1
end
sp dec 50 1e8 1e10
let Rbase = rdm
wrs2p sp_dm.s2p
sp lin 1 $&f0v $&f0v
let Rbase = rdm
wrs2p sp_dm_f0.s2p
* Common mode, gate tank lossless: both sides driven alike, mixed-mode port impedance rload/4
alter E1a gain = 1
alter E1b gain = 1
alter F1a gain = -1
alter F1b gain = -1
alter E2a gain = 1
alter E2b gain = 1
alter F2a gain = -1
alter F2b gain = -1
alter V1 z0 = $&rcm
alter V2 z0 = $&rcm
op
let iq_now = -1000*(i(Lop) + i(Lon))
if abs(iq_now - $iq_ref) > 0.01 * $iq_ref
  echo "Error: the operating point moved after the ports turned to common mode"
  quit 1
end
sp dec 50 1e8 1e10
let Rbase = rcm
wrs2p sp_cm.s2p
sp lin 1 $&f0v $&f0v
let Rbase = rcm
wrs2p sp_cm_f0.s2p
.endc
.end
