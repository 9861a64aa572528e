Drain probe: admittance of each drain node at f0, tanks out, load on the taps
* For the sizing (the sizing notes, section 6): the drain's capacitance and resistance per side,
* with the gates at AC ground and 50 ohm on each tap, and l_out = 1 / (w0^2 * C).
* Run from the project's root: make probes
.param f0=1.75e9 vdd=3.3 itarget=8e-3
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells/driver_slice.spice
.include benches/trim_code.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 rfinp rfinn inp inn inc outp outn rfp rfn trim0 trim1 trim2 trim3 driver_slice
* DC feed with no AC effect; a differential AC current of 1 A into the drains
Lop outp vdd 1
Lon outn vdd 1
Iop 0 outp dc 0 ac 0.5
Ion 0 outn dc 0 ac -0.5
Rlp rfp 0 {rload/2}
Rln rfn 0 {rload/2}
.param rload=100
Cgp inp 0 1u
Cgn inn 0 1u
Rsp rfinp 0 {rload/2}
Rsn rfinn 0 {rload/2}
.csparam f0v={f0}
.csparam itargetv={itarget}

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
print iq_ma
if abs(iq_ma - $iq_found) gt 0.01 * $iq_found
  echo "Error: the operating point at the trim code moved from the search's"
  quit 1
end
let vx_v = v(xdut.x1)
* The cascode gate carries no DC, so it sits at vcas
let vcas_v = v(xdut.c1)
print vx_v vcas_v
ac lin 1 $&f0v $&f0v
* Per side: V_side = Vdiff/2 for 0.5 A, so Y_side = 1 / Vdiff
let y_side = 1 / (v(outp) - v(outn))
let drain_c_ff = 1e15 * imag(y_side) / (2*pi*$&f0v)
let drain_r_ohm = 1 / real(y_side)
let l_out_nh = 1e9 / ((2*pi*$&f0v)^2 * imag(y_side) / (2*pi*$&f0v))
print drain_c_ff drain_r_ohm l_out_nh
.endc
.end
