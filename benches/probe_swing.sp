Swing probe: output power and peak device voltages at one drive, one transient
* A first look at device stress and compression before the pwr bench exists (design review DR-3).
* It is not the pwr bench: one drive level per run, no 1 dB search, no Fourier; it judges nothing.
* vs is the open-circuit amplitude of each 50 ohm source half, in V.
* Run from the project's root: make probes CORNER=ff_cold
.param f0=1.75e9 vdd=3.3 itarget=8e-3 q_tank=10 rload=100 vs=0.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells/driver_slice.spice
.include benches/trim_code.spice
.include benches/tanks.spice
.param rout_tank='2*3.14159265358979*f0*l_out/q_tank' rin_tank='2*3.14159265358979*f0*l_in/q_tank'

Vdd vdd 0 {vdd}
Xdut vdd 0 rfinp rfinn inp inn inc outp outn rfp rfn trim0 trim1 trim2 trim3 driver_slice
Lop outp op_r {l_out}
Rop op_r vdd {rout_tank}
Lon outn on_r {l_out}
Ron on_r vdd {rout_tank}
Rlp rfp 0 {rload/2}
Rln rfn 0 {rload/2}
* Source halves in antiphase, 50 ohm each, on the source pins; the gate tank of the sp bench
Vsp sp 0 dc 0 sin(0 {vs} {f0})
Vsn sn 0 dc 0 sin(0 {-vs} {f0})
Rsp sp rfinp {rload/2}
Rsn sn rfinn {rload/2}
Lgp inp gp_r {l_in}
Rgp gp_r inc {rin_tank}
Lgn inn gn_r {l_in}
Rgn gn_r inc {rin_tank}
.csparam itargetv={itarget}
.csparam f0v={f0}
.save v(rfp) v(rfn) v(outp) v(xdut.x1) v(xdut.c1) v(inp) i(Lop) i(Lon)

* As in benches/sp.sp: a 1 Tohm shunt on every node steadies the extracted slice's operating point
.option rshunt=1e12

.control
set num_threads=1
* Trim search, as benches/sp.sp does: the quiescent current at every trim code, the code nearest
* itarget (the lower of two as near) set by alter without a reset, and the run stopped where the
* op at that code moved from the search's value by more than 1% (review finding S-5).
* Comparisons in let take lt and gt: < and > there redirect the output.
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
op
let iq_ma = -1000*(i(Lop) + i(Lon))
if abs(iq_ma - $iq_found) gt 0.01 * $iq_found
  echo "Error: the operating point at the trim code moved from the search's"
  quit 1
end
* 24 cycles to settle, 8 measured
let t_end = 32 / f0v
let t_from = 24 / f0v
let t_step = 1 / (f0v * 100)
set tend = $&t_end
set tfrom = $&t_from
tran $&t_step $tend
let vo = v(rfp) - v(rfn)
meas tran vo_rms rms vo from=$tfrom to=$tend
let pout_dbm = 10 * log10(vo_rms^2 / rload_v / 1e-3)
let vds3 = v(outp) - v(xdut.x1)
let vdg3 = v(outp) - v(xdut.c1)
let vgs3 = v(xdut.c1) - v(xdut.x1)
let vdg1 = v(xdut.x1) - v(inp)
meas tran vds3_max max vds3 from=$tfrom to=$tend
meas tran vdg3_max max vdg3 from=$tfrom to=$tend
meas tran vgs3_max max vgs3 from=$tfrom to=$tend
meas tran vds1_max max v(xdut.x1) from=$tfrom to=$tend
meas tran vdg1_max max vdg1 from=$tfrom to=$tend
meas tran drain_max max v(outp) from=$tfrom to=$tend
meas tran drain_min min v(outp) from=$tfrom to=$tend
print pout_dbm
.endc
.csparam rload_v={rload}
.end
