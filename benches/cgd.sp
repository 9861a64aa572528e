Cgd probe: whole gate-drain capacitance of M1 at its operating point
* The capacitance that C_N must equal (architecture section 1.3, design review DR-1): the
* gate current that an AC drain voltage causes, Im(I_g) / (2*pi*f*V_d), so that overlap
* and fringe capacitance are in it. PSP's own [cgd] leaves them out.
* M1 is written as drawn, forty single fingers. pre_layout=0 gives the devices as Magic's
* extraction writes them, whose own gate-drain wiring comes on top.
* Run by hand: ngspice -b benches/cgd.sp (with the kit's .spiceinit beside it or in
* SPICE_USERINIT_DIR, and the models given as below).
.param f0=1.75e9 id=4e-3 vds=1.73 wf=10u fingers=40 lg=0.45u pre=0
.lib cornerMOShv.lib mos_tt

Vg g 0 dc 0.9 ac 0
Vd d 0 dc {vds} ac 1
XM1 d g 0 0 sg13_hv_nmos w={wf} l={lg} ng=1 m={fingers} pre_layout={pre}
.csparam f0v={f0}
.csparam idv={id}

.control
set num_threads=1
* Find the gate voltage that gives the quiescent current of one side
dc Vg 0.4 1.6 1m
let idrain = -i(Vd)
meas dc vgs_q find v(g) when idrain=$&idv
alter Vg dc=$&vgs_q
ac lin 1 $&f0v $&f0v
let cgd = imag(i(Vg)) / (2*pi*$&f0v)
let cgd_ff = cgd*1e15
* PSP's intrinsic value at the same point, printed to show what the probe replaces
let cgd_psp_ff = @n.xm1.nsg13_hv_nmos[cgd]*1e15
print vgs_q
print cgd_ff cgd_psp_ff
.endc
.end
