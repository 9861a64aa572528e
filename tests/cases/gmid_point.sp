One device at one bias: capacitances, currents and the gate voltage for a current
* The independent probe for the tests of henbit gmid: the capacitances come from .ac runs at
* 1.75 GHz, each driving one terminal and reading the gate's current (cgg, cgd, cgs, cgb); the
* current from an op, and again with the bulk 10 mV either side of its voltage; the gate voltage
* that gives id_target from a dc sweep in 1 mV steps. Signs as for an nmos.
.param w=10u l=0.45u vgs=0.9 vds=1.0 vsb=0 id_target=1e-4 pre_layout=1
.lib cornerMOShv.lib mos_tt

Vg g 0 dc {vgs} ac 0
Vd d 0 dc {vds} ac 0
Vs s 0 dc 0 ac 0
Vb b 0 dc {-vsb} ac 0
XM d g s b sg13_hv_nmos w={w} l={l} ng=1 pre_layout={pre_layout}

.csparam idv={id_target}
.csparam vbulk={-vsb}
.control
set num_threads=1
op
let id_a = -i(Vd)
print id_a
let vdsat_v = @n.xm.nsg13_hv_nmos[vdss]
print vdsat_v

alter Vg ac = 1
ac lin 1 1.75e9 1.75e9
let cgg_f = imag(-i(Vg)) / (2 * pi * 1.75e9)
print cgg_f
alter Vg ac = 0
alter Vd ac = 1
ac lin 1 1.75e9 1.75e9
let cgd_f = imag(i(Vg)) / (2 * pi * 1.75e9)
print cgd_f
alter Vd ac = 0
alter Vs ac = 1
ac lin 1 1.75e9 1.75e9
let cgs_f = imag(i(Vg)) / (2 * pi * 1.75e9)
print cgs_f
alter Vs ac = 0
alter Vb ac = 1
ac lin 1 1.75e9 1.75e9
let cgb_f = imag(i(Vg)) / (2 * pi * 1.75e9)
print cgb_f
alter Vb ac = 0

* The bulk 10 mV either side
let vb_up = vbulk + 0.01
alter Vb dc = $&vb_up
op
let id_up_a = -i(Vd)
print id_up_a
let vb_down = vbulk - 0.01
alter Vb dc = $&vb_down
op
let id_down_a = -i(Vd)
print id_down_a
alter Vb dc = $&vbulk

dc Vg 0 3.3 1m
let idrain = -i(Vd)
meas dc vgs_for_id find v(g) when idrain=$&idv
.endc
.end
