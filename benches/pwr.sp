Power sweep bench of driver_slice: OP1dB, Cin change, AM-PM, device stress and efficiency at f0
* One transient whose drive steps through a fixed list of levels; benches/post/pwr.py reads pwr.raw
* and prints the figures. Ideal elements live only here: sources, baluns, the load and the tanks.

.param f0=1.75e9 q_tank=10 rload=100 itarget=8e-3 vdd=3.3
.param rin_tank='2*3.14159265358979*f0*l_in/q_tank'
.param rout_tank='2*3.14159265358979*f0*l_out/q_tank'
.include $ROOT/benches/tanks.spice
.include $ROOT/benches/trim_code.spice

* Drive levels: available power of the 100 ohm differential source, dBm. The list spans the gain
* window of the specification (12 to 20 dB) from 20 dB below the least OP1dB drive to 3 dB past
* the greatest (the sizing notes, section 13).
.param p1=-35 p2=-25 p3=-18 p4=-14 p5=-12 p6=-10.5 p7=-9.5 p8=-8.5 p9=-7.5 p10=-6.5
.param p11=-5.5 p12=-4.5 p13=-3.5 p14=-2 p15=0 p16=3
* Cycles a level is held before its 4 measured cycles: at least five time constants of every network
* that the drive moves. The slowest, at ss_hot on the extracted slice, takes 3.4 cycles (the sizing
* notes, section 13): 30 cycles are almost nine of them.
.param settle=30 measure=4
* Levels simulated, from the first
.param levels=16
.param t_level='(settle+measure)/f0'
.param t_edge='0.01/f0'

Vdd vdd 0 {vdd}

Xdut vdd 0 rfinp rfinn inp inn inc outp outn rfp rfn trim0 trim1 trim2 trim3 driver_slice

* Output tank, per side: L to vdd with its series loss
Lop outp op_r {l_out}
Rop op_r vdd {rout_tank}
Lon outn on_r {l_out}
Ron on_r vdd {rout_tank}

* Source: the carrier times a stepped envelope of open-circuit amplitude sqrt(8*rload*P). Each
* step falls on a zero of the carrier, so the drive stays continuous.
.func amp(p) {sqrt(8*rload*1e-3*pwr(10, p/10))}
Venv env 0 pwl(0 {amp(p1)}
+ {1*t_level} {amp(p1)} {1*t_level+t_edge} {amp(p2)}
+ {2*t_level} {amp(p2)} {2*t_level+t_edge} {amp(p3)}
+ {3*t_level} {amp(p3)} {3*t_level+t_edge} {amp(p4)}
+ {4*t_level} {amp(p4)} {4*t_level+t_edge} {amp(p5)}
+ {5*t_level} {amp(p5)} {5*t_level+t_edge} {amp(p6)}
+ {6*t_level} {amp(p6)} {6*t_level+t_edge} {amp(p7)}
+ {7*t_level} {amp(p7)} {7*t_level+t_edge} {amp(p8)}
+ {8*t_level} {amp(p8)} {8*t_level+t_edge} {amp(p9)}
+ {9*t_level} {amp(p9)} {9*t_level+t_edge} {amp(p10)}
+ {10*t_level} {amp(p10)} {10*t_level+t_edge} {amp(p11)}
+ {11*t_level} {amp(p11)} {11*t_level+t_edge} {amp(p12)}
+ {12*t_level} {amp(p12)} {12*t_level+t_edge} {amp(p13)}
+ {13*t_level} {amp(p13)} {13*t_level+t_edge} {amp(p14)}
+ {14*t_level} {amp(p14)} {14*t_level+t_edge} {amp(p15)}
+ {15*t_level} {amp(p15)} {15*t_level+t_edge} {amp(p16)}
+ {16*t_level} {amp(p16)})
Bsrc src 0 v = v(env) * sin(2 * 3.14159265358979 * f0 * time)
Rsrc src p1 {rload}

* Input: ideal 1:1 balun onto the source pins, through a 0 V source in each lead that gives the
* current into the pin
E1a a1 0 p1 0 0.5
E1b b1 0 p1 0 -0.5
F1a p1 0 E1a -0.5
F1b p1 0 E1b 0.5
Vsrcp a1 rfinp 0
Vsrcn b1 rfinn 0

* Gate tank, per side from each gate to the centre tap inc, L with its series loss; a 0 V source
* at each gate gives the current from the tank into the gate
Vtankp gp inp 0
Vtankn gn inn 0
Lgp gp gp_r {l_in}
Rgp gp_r inc {rin_tank}
Lgn gn gn_r {l_in}
Rgn gn_r inc {rin_tank}

* Output: ideal 1:1 balun on rfp/rfn into the 100 ohm differential load
E2a rfp 0 p2 0 0.5
E2b rfn 0 p2 0 -0.5
F2a p2 0 E2a -0.5
F2b p2 0 E2b 0.5
Rload p2 0 {rload}

.csparam f0v={f0}
.csparam itargetv={itarget}
* tran gets the stop time through $&, with 6 digits: a quarter cycle more keeps the last level's
* measured cycles inside the run
.csparam t_stop={levels*t_level+0.25/f0}
.csparam t_step={1/(32*f0)}
.csparam settle_v={settle}
.csparam measure_v={measure}
.csparam levels_v={levels}

* As in benches/sp.sp: a 1 Tohm shunt on every node steadies the extracted slice's operating point
.option rshunt=1e12
* The default solver: with KLU the transient stopped on a too small time step at once
.save v(src) v(rfinp) v(rfinn) v(inp) v(inn) i(Vsrcp) i(Vsrcn) i(Vtankp) i(Vtankn)
+ v(inc) v(outp) v(outn) v(rfp) v(rfn) v(vdd) i(Vdd) i(Lop) i(Lon) v(xdut.x1) v(xdut.x2) v(xdut.c1) v(xdut.c2)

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
* Quiescent current: the sum through both tank inductors, with no RF drive
op
let iq_ma = -1000*(i(Lop) + i(Lon))
print iq_ma
if abs(iq_ma - $iq_found) gt 0.01 * $iq_found
  echo "Error: the operating point at the trim code moved from the search's"
  quit 1
end
let idd_q = -i(Vdd)
set idd_ref = $&idd_q
* At most 32 steps a cycle; the post script integrates over the simulator's own time points and
* takes each peak between them. Against 64 steps on the extracted slice, gain and OP1dB moved by at
* most 0.02 dB, AM-PM by 0.11 degree, the spectral lines by 0.9 dB and the stress peak by 11 mV, low
* (runs of 2026-12-21). 64 steps took 21 minutes a corner, past the CI budget.
tran $&t_step $&t_stop 0 $&t_step
write pwr.raw
echo "levels $&levels_v settle $&settle_v measure $&measure_v" > pwr_plan.txt
* The transient starts from its own operating point: it must be the one just printed
let idd_start = -i(Vdd)[0]
if abs(idd_start - $idd_ref) > 0.01 * $idd_ref
  echo "Error: the transient started from another operating point than the one printed"
  quit 1
end
.endc
.end
