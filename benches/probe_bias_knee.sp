Bias reference probe: the output device's knee against the replica's node
* For the bias reference's design record. The reference alone at one trim code, its output into a
* swept source in place of the replica's ibias node. The knee is the source-drain voltage at which
* the output current comes within 2% (and 1%) of its value with the node at vnode, the way the
* review of the DAC (D-4) takes it.
* Run from the project's root like the probes of make probes. The defaults are ss_hot's: the node
* sits at 2.62 V there, and code 10 is the one the trim search picks.
.param vdd=3.3 code=10 vnode=2.62
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells/bias_ref.spice

Vdd vdd 0 {vdd}
Vnode iout 0 {vnode}
Xref vdd 0 trim0 trim1 trim2 trim3 iout bias_ref

* Trim bits from the code, decoded as in benches/probe_bias_trim.sp
Vcode code 0 {code}
Bt0 trim0 0 V = v(vdd) * (floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bt1 trim1 0 V = v(vdd) * (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bt2 trim2 0 V = v(vdd) * (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bt3 trim3 0 V = v(vdd) * (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))

.csparam vddv={vdd}
.csparam vnodev={vnode}
.option rshunt=1e12

.control
set num_threads=1
* Node swept from 0.5 V up to 20 mV below vdd in 5 mV steps
let high = vddv - 0.02
dc Vnode 0.5 $&high 5m
let iout = i(Vnode)
meas dc iout_node find iout at=$&vnodev
let level2 = 0.98 * iout_node
let level1 = 0.99 * iout_node
meas dc node_2pct when iout=$&level2 cross=1
meas dc node_1pct when iout=$&level1 cross=1
let iout_node_ua = 1e6 * iout_node
let vsd_node = vddv - vnodev
let knee_2pct = vddv - node_2pct
let knee_1pct = vddv - node_1pct
echo "iout_node_ua = $&iout_node_ua"
echo "vsd_node_v = $&vsd_node"
echo "knee_2pct_v = $&knee_2pct"
echo "knee_1pct_v = $&knee_1pct"
.endc
.end
