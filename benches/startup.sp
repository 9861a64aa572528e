Start-up bench of driver_slice: the reference leaves its zero state after a VDD ramp
* The trim search at full vdd first; the op current at that code is the settled value that each
* transient is judged against (review finding DR-6). Each transient starts from every node at 0 V,
* VDD ramps from 0 V, and the trim pins follow it. The 1 us ramp gives t_settle_us, from VDD at 90%
* until the tail current enters and stays within 2% of the settled value; the 10 ms ramp gives
* t_settle_slow_us, from VDD settled (R2-4). Where the current never stays within 2% before the
* run ends, no time is printed and the run fails.
* Ideal elements live only here: the supply, the trim code's source and decoders, and the tanks.

.param f0=1.75e9 q_tank=10 rload=100 itarget=8e-3 vdd=3.3
* The two ramps of VDD from 0 V, and the time simulated after VDD settles
.param ramp_fast=1u ramp_slow=10m window=100u
.param rin_tank='2*3.14159265358979*f0*l_in/q_tank'
.param rout_tank='2*3.14159265358979*f0*l_out/q_tank'
.include $ROOT/benches/tanks.spice
.include $ROOT/benches/trim_code.spice

Vdd vdd 0 dc {vdd} pwl(0 0 {ramp_fast} {vdd})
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
.csparam ramp_fast_v={ramp_fast}
.csparam ramp_slow_v={ramp_slow}
.csparam window_v={window}
.csparam vddv={vdd}
.csparam stop_fast={ramp_fast+window}
.csparam stop_slow={ramp_slow+window}

* As in benches/sp.sp: a 1 Tohm shunt on every node steadies the extracted slice's operating point
.option rshunt=1e12
* KLU, as in benches/trim.sp: on the extracted slice it ran each point in 29 to 47 s against 150 to
* 165 s with the default solver, with the same times (runs of 2026-12-21)
.option klu
* Gear integration: the default trapezoidal rule stopped on a too small time step at the output
* node after the fast ramp at ff_cold, -40 C, in the reference's design runs.
.option method=gear
* Only the drains' current is kept: the transients are long
.save i(Lop) i(Lon)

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

* The settled value: the op current at this corner and trim code. A reference held at zero in the
* op would make zero its own settled value, so the op must carry at least half of itarget.
if iq_ma lt 500 * itargetv
  echo "Error: the op at the trim code carries less than half of itarget"
  quit 1
end
set iq_settled = $&iq_ma

* Fast ramp: VDD from 0 V to vdd in ramp_fast, from every node at 0 V. A current that never
* settles fails the run after both ramps, so that each ramp's verdict is printed. The flag is a
* variable, not a vector: a vector lives in the plot of its analysis and is gone after the next.
set failed = 0
tran 50n $&stop_fast 0 50n uic
* A transient that stopped short (a time step too small) leaves a vector that ends early
if time[length(time) - 1] lt 0.999 * stop_fast
  echo "Error: the fast ramp's transient stopped before its end"
  quit 1
end
let itail_ma = -1000 * (i(Lop) + i(Lon))
let excess = abs(itail_ma - $iq_settled) - 0.02 * $iq_settled
let outside = excess gt 0
let last = vecmax(outside * vector(length(outside)))
if last ge length(outside) - 1
  echo "Error: the tail current never stays within 2% of its op value after the fast ramp"
  set failed = 1
else
  * Entry into the band, interpolated between the last point outside and the first inside
  let t_enter = time[last + 1]
  if outside[last] gt 0
    let t_enter = time[last] + (time[last + 1] - time[last]) * excess[last] / (excess[last] - excess[last + 1])
  end
  let t_settle_us = 1e6 * (t_enter - 0.9 * ramp_fast_v)
  * A current already within 2% before VDD reaches 90% counts as settled at once
  if t_settle_us lt 0
    let t_settle_us = 0
  end
  print t_settle_us
end

* Slow ramp: VDD from 0 V to vdd in ramp_slow. A hundredfold tighter reltol carries it through.
* At the default, gear stopped on a too small time step at the core's regenerative turn-on (ss_hot,
* -40 C, on the schematic). At 1e-4 it stopped at one of the driver's x2 nodes at some points of
* some extractions, since Magic numbers the extracted nodes differently from run to run.
option reltol=1e-5
alter @Vdd[pwl] = [ 0 0 $&ramp_slow_v $&vddv ]
tran 20u $&stop_slow 0 20u uic
if time[length(time) - 1] lt 0.999 * stop_slow
  echo "Error: the slow ramp's transient stopped before its end"
  quit 1
end
let itail_ma = -1000 * (i(Lop) + i(Lon))
let excess = abs(itail_ma - $iq_settled) - 0.02 * $iq_settled
let outside = excess gt 0
let last = vecmax(outside * vector(length(outside)))
if last ge length(outside) - 1
  echo "Error: the tail current never stays within 2% of its op value after the slow ramp"
  set failed = 1
else
  let t_enter = time[last + 1]
  if outside[last] gt 0
    let t_enter = time[last] + (time[last + 1] - time[last]) * excess[last] / (excess[last] - excess[last + 1])
  end
  * A current already within 2% before VDD settles counts as settled at once
  let t_settle_slow_us = 1e6 * (t_enter - ramp_slow_v)
  if t_settle_slow_us lt 0
    let t_settle_slow_us = 0
  end
  print t_settle_slow_us
end
if $failed gt 0
  quit 1
end
.endc
.end
