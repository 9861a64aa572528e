Trim bench of driver_slice: the start-up trim search and the full-scale tail current it leaves
* As the slice's start-up does against an off-slice reference: one dc sweep over the 16 trim codes,
* the code whose quiescent current lies nearest itarget, set by alter without a reset (review
* finding S-5). Then the start-up code held while the die goes to -40, 27 and 125 C (DR-5).
* Ideal elements live only here: the supply, the trim code's source and decoders, and the tanks.

.param f0=1.75e9 q_tank=10 rload=100 itarget=8e-3 vdd=3.3
* The middle trim code, untrimmed
.param code_middle=8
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
.csparam code_middle_v={code_middle}

* As in benches/sp.sp: a 1 Tohm shunt on every node steadies the extracted slice's operating point
.option rshunt=1e12
* KLU factors the extracted slice's matrix about twice as fast as the default solver, with the
* same currents within 2 nA (runs of 2026-12-21 at tt). The sp and pwr benches keep the default.
.option klu

.control
set num_threads=1
* Trim search: the quiescent current at every code, then the code nearest itarget (the lower of two
* as near). Comparisons in let take lt and gt: < and > there redirect the output.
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
let itail_untrimmed_ma = 1000 * itail_codes[code_middle_v]
print trim_code itail_untrimmed_ma
let itail_found_ma = 1000 * itail_codes[trim_code]
set itail_found_ma = $&itail_found_ma
alter Vcode dc = $&trim_code
* The quiescent current at the code, printed before any analysis at it
op
let itail_ma = -1000 * (i(Lop) + i(Lon))
print itail_ma
if abs(itail_ma - $itail_found_ma) gt 0.01 * $itail_found_ma
  echo "Error: the operating point at the trim code moved from the search's"
  quit 1
end
* Drift: the start-up code held at each temperature
option temp = -40
op
let itail_drift_ma = -1000 * (i(Lop) + i(Lon))
print itail_drift_ma
option temp = 27
op
let itail_drift_ma = -1000 * (i(Lop) + i(Lon))
print itail_drift_ma
option temp = 125
op
let itail_drift_ma = -1000 * (i(Lop) + i(Lon))
print itail_drift_ma
.endc
.end
