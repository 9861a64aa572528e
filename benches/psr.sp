Supply rejection bench of driver_slice: the trimmed full-scale tail current against vdd
* The trim search at the corner's vdd, then the same code at vdd - 0.1 V and vdd + 0.1 V. The trim
* pins follow vdd, as logic on the supply would.
* Ideal elements live only here: the supply, the trim code's source and decoders, and the tanks.

.param f0=1.75e9 q_tank=10 rload=100 itarget=8e-3 vdd=3.3
.param rin_tank='2*3.14159265358979*f0*l_in/q_tank'
.param rout_tank='2*3.14159265358979*f0*l_out/q_tank'
.include $ROOT/benches/tanks.spice
.include $ROOT/benches/trim_code.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 rfinp rfinn inp inn inc outp outn rfp rfn trim0 trim1 trim2 trim3 driver_slice

* Output tank, per side: L to vdd with its series loss; the drains' current flows through it
Lop outp op_r {l_out}
Rop op_r vdd {rout_tank}
Lon outn on_r {l_out}
Ron on_r vdd {rout_tank}

* Gate tank, per side from each gate to the centre tap inc; the gates take their DC through it
Lgp inp gp_r {l_in}
Rgp gp_r inc {rin_tank}
Lgn inn gn_r {l_in}
Rgn gn_r inc {rin_tank}

* The source pins and the taps each see their half of rload
Rsp rfinp 0 {rload/2}
Rsn rfinn 0 {rload/2}
Rlp rfp 0 {rload/2}
Rln rfn 0 {rload/2}

.csparam itargetv={itarget}
.csparam vddv={vdd}

* As in benches/sp.sp: a 1 Tohm shunt on every node steadies the extracted slice's operating point
.option rshunt=1e12
* KLU, as in benches/trim.sp
.option klu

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
op
let iq_ma = -1000*(i(Lop) + i(Lon))
print iq_ma
if abs(iq_ma - $iq_found) gt 0.01 * $iq_found
  echo "Error: the operating point at the trim code moved from the search's"
  quit 1
end
set iq_mid = $&iq_ma
alter Vdd dc = $&vddv - 0.1
op
let iq_low = -1000*(i(Lop) + i(Lon))
set iq_low = $&iq_low
alter Vdd dc = $&vddv + 0.1
op
let iq_high = -1000*(i(Lop) + i(Lon))
print iq_high
let itail_sens_pct_per_v = 100 * (iq_high - $iq_low) / (0.2 * $iq_mid)
print itail_sens_pct_per_v
.endc
.end
