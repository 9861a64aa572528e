Gate probe: admittance of each gate at f0 with the output tank, and the ratios of the stack
* For the sizing (the sizing notes, sections 5 and 7): the gate's capacitance and resistance per
* side with the source's 50 ohm behind Cs, the gate tank l_in = 1 / (w0^2 * C), the drain's and
* M1 drain's swing per gate volt, and the share of the drain swing on the cascode gate.
* Run from the project's root: make probes
.param f0=1.75e9 vdd=3.3 itarget=8e-3 q_tank=10 rload=100
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells/driver_slice.spice
.include benches/trim_code.spice
.include benches/tanks.spice
.param rout_tank='2*3.14159265358979*f0*l_out/q_tank'

Vdd vdd 0 {vdd}
Xdut vdd 0 rfinp rfinn inp inn inc outp outn rfp rfn trim0 trim1 trim2 trim3 driver_slice
Lop outp op_r {l_out}
Rop op_r vdd {rout_tank}
Lon outn on_r {l_out}
Ron on_r vdd {rout_tank}
Rlp rfp 0 {rload/2}
Rln rfn 0 {rload/2}
* The source's 50 ohm on each source pin, behind Cs: part of what the gate tank resonates
Rsp rfinp 0 {rload/2}
Rsn rfinn 0 {rload/2}
* Differential gate drive, 1 V across the pair
Vgp gp 0 dc 0 ac 0.5
Vgn gn 0 dc 0 ac -0.5
Cgp gp inp 1u
Cgn gn inn 1u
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
ac lin 1 $&f0v $&f0v
let y_side = -i(Vgp) / 0.5
let gate_c_ff = 1e15 * imag(y_side) / (2*pi*$&f0v)
let gate_r_ohm = 1 / real(y_side)
let l_in_nh = 1e9 / ((2*pi*$&f0v) * imag(y_side))
let drain_per_gate = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let m1_drain_per_gate = mag((v(xdut.x1) - v(xdut.x2)) / (v(inp) - v(inn)))
let cascode_gate_share = mag((v(xdut.c1) - v(xdut.c2)) / (v(outp) - v(outn)))
print gate_c_ff gate_r_ohm l_in_nh
print drain_per_gate m1_drain_per_gate cascode_gate_share
.endc
.end
