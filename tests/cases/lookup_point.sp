One nmos finger at one bias: drain current, gm and the gate voltage for a current
* The independent probe for the tests of henbit::lookup: the current from an op, gm from a central
* difference of +-1 mV on a dc sweep in 1 mV steps, and the gate voltage that gives id_target from
* the same sweep. Signs as for an nmos; vgs on the sweep's 1 mV grid.
.param w=10u l=0.5u vgs=0.9 vds=1.0 vsb=0 id_target=1e-4
.lib cornerMOShv.lib mos_tt

Vg g 0 dc {vgs}
Vd d 0 dc {vds}
Vb b 0 dc {-vsb}
XM d g 0 b sg13_hv_nmos w={w} l={l} ng=1

.csparam vg0={vgs}
.csparam idv={id_target}
.control
set num_threads=1
op
let id_a = -i(Vd)
print id_a
dc Vg 0 3.3 1m
let idrain = -i(Vd)
let below = vg0 - 1m
let above = vg0 + 1m
meas dc id_below find idrain at=$&below
meas dc id_above find idrain at=$&above
let gm_a = (id_above - id_below) / 2m
print gm_a
meas dc vgs_for_id find v(g) when idrain=$&idv
.endc
.end
