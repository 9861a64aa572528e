One device at one bias: capacitances, drain current and the gate voltage for a current
* The independent probe for the tests of henbit gmid: the capacitances come from two .ac runs at
* 1.75 GHz, one driving the gate and one the drain; the current from an op; the gate voltage that
* gives id_target from a dc sweep in 1 mV steps. Signs as for an nmos.
.param w=10u l=0.45u vgs=0.9 vds=1.0 vsb=0 id_target=1e-4
.lib cornerMOShv.lib mos_tt

Vg g 0 dc {vgs} ac 0
Vd d 0 dc {vds} ac 0
Vb b 0 dc {-vsb}
XM d g 0 b sg13_hv_nmos w={w} l={l} ng=1

.csparam idv={id_target}
.control
set num_threads=1
op
let id_a = -i(Vd)
print id_a
alter Vg ac = 1
ac lin 1 1.75e9 1.75e9
let cgg_f = imag(-i(Vg)) / (2 * pi * 1.75e9)
print cgg_f
alter Vg ac = 0
alter Vd ac = 1
ac lin 1 1.75e9 1.75e9
let cgd_f = imag(i(Vg)) / (2 * pi * 1.75e9)
print cgd_f
dc Vg 0 3.3 1m
let idrain = -i(Vd)
meas dc vgs_for_id find v(g) when idrain=$&idv
.endc
.end
