# Sizing of the driver slice

`henbit size driver` computes every size in cells/*.spice, cells/sizes.tcl and benches/tanks.spice
from the specification's targets in spec/driver.tcl; section 15 says how, with the design's own
choices and its predictions against the simulated slice. Sections 2 to 10 are the hand calculation
that the tool now carries out, with the sizes of the hand-drawn slice of commit 3c70484; section 15
gives the tool's sizes beside them.
The slice is the large-signal study's raised stack with a tapped-capacitor input (the large-signal
study record, section 2.6). Section 14 says what changed from the first slice and why.

Probe figures come from `make probes` (benches/cgd.sp, benches/probe_drain.sp, benches/probe_gate.sp,
benches/probe_swing.sp) at tt, 27 C, 3.3 V, on the tree of commit 3c70484, run on 2026-12-20, unless a
line says otherwise. "Schematic" means cells/driver_slice.spice; "extracted" means the netlist that
`signoff extract signoff/driver.toml driver_slice` wrote from that commit's layout
(build/extracted/driver_slice.spice, resistance and capacitance), probed with
`make probes NETLIST=build/extracted/driver_slice.spice`. Resistances are the kit's rppd at tt
with its ends, from an op of each instance. Sections 11 to 13 give the figures of the runs they name.
The probes and the benches scale the replica's feed once so that the quiescent current is 8 mA,
as the start-up trim will.

## 1. Conditions

| quantity | value | from |
|---|---|---|
| f0 | 1.75 GHz (w0 = 1.0996e10 rad/s) | the specification's corners |
| quiescent current | 8 mA, 4 mA per side | the specification's itarget |
| load | 100 ohm differential, 50 ohm per side | the specification's rload |
| tank quality factor | 10 | the specification's q_tank |
| supply | 3.3 V; 3.135 V at ss_hot; 3.465 V at ff_cold | the specification's corners |

## 2. Gain pair M1/M2

- sg13_hv_nmos, L = 0.45 um (the kit's least), W = 400 um as 40 fingers of 10 um.
- In the slice M1 sits at VDS = 1.74 V on the schematic and 1.73 V extracted (`benches/probe_drain.sp`, vx_v).
- At 4 mA and VDS = 1.74 V: VGS = 0.861 V (`benches/cgd.sp`, vgs_q).
- M1 stays at L = 0.45 um with its drain-source peak under 3.6 V (the row device_stress); the
  large-signal study's one try at L = 0.6 um lost 5.3 dB (its section 2.5).
- Why 400 um: on the first slice's schematic at tt, W = 300 um gave 15.31 dB, 400 um 15.55 dB and
  600 um 15.04 dB, with the tanks tuned anew for each.
- The gate's own conductance at f0 depends on how the device is netlisted (section 14): one instance
  of 40 fingers reads 1.83 mS, forty single fingers 0.13 mS.

## 3. Neutralisation C_N

- C_N = Cgd of M1, the whole gate-drain capacitance with overlap (architecture section 1.3;
  "Efficiency Enhancement Techniques for CMOS RF Power Amplifiers", section 5.4, equation 5.4).
- Cgd from an .ac probe: Im(I_g) / (2*pi*f0*V_d). The hand-drawn slice took it from one instance
  of 40 fingers at the schematic's pre_layout 1, 90.0 fF at VGS = 0.861 V, VDS = 1.74 V, for a side
  of 7.75 um. PSP's own [cgd] at the same point is -8.2 fF (design review DR-1): it is not used.
- The tool takes M1's Cgd as the extraction has it (section 15): `benches/cgd.sp` now probes the
  forty drawn fingers at pre_layout 0, 75.0 fF, and the drawing adds 20.5 fF of gate-drain wiring,
  95.6 fF in all, for a side of 7.95 um. The first slice drew 8.0 um for 97.0 fF at its M1's VDS of
  1.17 V; the raised cascode gate lowers Cgd.
- Least K on the extracted slice against the side of C_N is in section 14. The neutral point moves
  with the corner, from about 7.5 um at ss_hot to about 8.5 um at ff_cold; 7.95 um holds K at 4.4
  or more at every corner and temperature (section 11).

## 4. Cascodes M3/M4

- sg13_hv_nmos at L = 0.6 um, where the kit rates VGS at 3.3 V (design review DR-3).
- W = 300 um as 40 fingers of 7.5 um: the same finger count as M1, so that each M1 finger has its
  cascode beside it.
- Source of M3 at DC: vcas - VGS3 = 3.06 V - 1.33 V = 1.73 V.

## 5. Cascode gate bias

- Divider on rppd, w = 1 um: Rdt 4.0 um (1.10 kohm), Rdb 54.9 um (14.17 kohm). vcas = 3.055 V at tt
  extracted (`benches/probe_drain.sp`, vcas_v), 0.93 VDD. The divider draws 0.22 mA, and its
  Thevenin resistance is 1.02 kohm.
- Feed resistor per side, Rc: 3.8 sq (1.05 kohm), so that the two cascode gates are apart at RF.
- Bypass per side, Cb: cap_cmim 10.5 um x 10.5 um = 165 fF. It leaves 0.34 of the drain swing on the
  cascode gate extracted and 0.42 on the schematic (`benches/probe_gate.sp`, cascode_gate_share).
- The share and vcas are one pair (the large-signal study record, section 1): at the ss_hot trough
  the stack must still carry its current for +8 dBm, and at the ff_cold peak M1 and M3 must split
  the drain's 6.6 V within 3.6 V each. The study's Cb of 12 um (share 0.30 extracted) left M3 at
  3.49 V and M1 at 3.08 V at ff_cold on the extracted slice (signoff sim of the working tree,
  2026-12-20 10:33); 10.5 um moves the split toward even (section 12).
- Settling: (Rc + 2 Rth) (Cb + Cgg3) is about 3.1 kohm x 0.47 pF = 1.4 ns, 2.5 cycles of f0.

## 6. Output lift C1, Rt and the output tank

- C1 alone, series from each drain to rfp/rfn: 19.3 um x 19.3 um = 559 fF. With 50 ohm and Rt
  behind it, it lifts the load to R' = 589 ohm per side with C' = 512 fF (the large-signal study
  record, section 1): +8 dBm needs a drain swing of 1.93 V there.
- Rt, rppd 9.5 sq (2.51 kohm) from each tap to vss: a DC path for rfp/rfn, and loss where the tank
  shorts the drain, which keeps mu above 1 at the band's ends.
- Drain node per side extracted: 689 fF and 496 ohm (`benches/probe_drain.sp`). Tank:
  l_out = 1 / (w0^2 * 689 fF) = 12.01 nH, held in benches/tanks.spice; its loss
  R_p = q_tank * w0 * l_out = 1.32 kohm.

## 7. The input: Cs, the source pins' DC paths, the gate tank and Rb

- Cs, series from each source pin to its gate: cap_cmim 20 um x 20 um = 600 fF (X = 152 ohm at f0).
  Its top plate is the gate, so that the bottom plate's capacitance to the substrate lands on the
  pin, where the source drives it.
- Rs, rppd 40 sq (10.35 kohm) from each source pin to vss: the pin's DC path, so that a source
  with or without a DC block may drive it.
- Seen from the gate, 50 ohm in series with Cs is 510 ohm in parallel with 542 fF, fed by Vs through
  160 ohm: the series arm of a tapped-capacitor match, whose shunt arm is the gate itself.
- Gate node per side extracted, with the source behind Cs and the output tank: 1356 fF and 291 ohm
  (`benches/probe_gate.sp`). The gate tank, per side from each gate to the centre tap inc:
  l_in = 1 / (w0^2 * 1356 fF) = 6.10 nH, held in benches/tanks.spice; R_p = 671 ohm.
- Rb, rppd 3 sq (841 ohm) from the bias line to each gate. The bias line is at AC ground behind
  Cdec, so Rb loads each gate with 1.19 mS. That load is the slice's damping: the extracted
  devices carry little gate conductance of their own, and without it K falls below 1 at ss_hot
  (section 14). It also places the gain in its window: at ff_cold about 17.5 dB with Rb of 3 sq
  and 20.5 dB with 40 sq (section 14).

## 8. Common-mode damping

- inc carries only common-mode current: in differential drive it is a virtual ground, so whatever
  hangs on it loads no differential signal.
- Rcm, rppd w = 2 um, l = 0.75 um (132 ohm), from inc to the bias line.
- Cdec, cap_cmim 36 um x 15 um = 810 fF, from the bias line to vss: it holds the line at AC ground,
  behind the follower's own output resistance.
- Common mode per side: the gate tank's 6.1 nH (67 ohm at f0) in series with twice Rcm (264 ohm)
  and half of Cdec (224 ohm of reactance) to ground, beside Rb's 841 ohm. On the schematic the least
  kcm over the three corners and temperatures moved from 1.90 with Cdec of 10 um x 10 um to 2.37 with
  36 um x 15 um (the sp bench at nine points on the working tree of 2026-12-20 before commit
  3c70484, with Rb at 40 sq and Rcm of 4 um by 1.5 um); the extracted figures are in section 11.

## 9. Replica

- M1's finger (10 um, L = 0.45 um) under M3's finger (7.5 um, L = 0.6 um), whose gate is at vcas,
  so that the finger's drain sits where M1's does; N = 40.
- A follower MF (2 um, L = 0.45 um) sets the bias line vb from the cascode's drain, which the
  current ibias holds at the replica's current; its load Rf is rppd w = 0.5 um, l = 10 um (5.22 kohm).
- Rf sets the follower's current and so its gate-source voltage, which is the replica cascode's
  headroom. With the study's 39 kohm the cascode had 57 mV at ff_cold and the drains read 6.5% high;
  5.22 kohm gives (op of the schematic with ibias at 100 uA, run on 2026-12-20):

| corner | ibias node (V) | replica's drain (V) | M1's drain (V) | cascode's VDS (V) | drains' current (mA) |
|---|---|---|---|---|---|
| tt | 2.33 | 1.72 | 1.74 | 0.61 | 8.03 |
| ss_hot | 2.62 | 1.52 | 1.53 | 1.10 | 8.01 |
| ff_cold | 2.06 | 1.88 | 1.94 | 0.18 | 8.10 |

  The ibias node stays 0.52 V below vdd at ss_hot, for the DAC's output that will feed it.

## 10. Gain, by hand

The large-signal study record, section 2.6, works the input at tt: the gate carries 0.89 Vs on the
schematic and 1.27 Vs extracted. The output side is the study's section 2.1: R_d per side is
589 ohm || 1.32 kohm (the tank) || the stack's own loss. The extracted slice's gain of 16.6 dB at tt
(section 11) lies 4.3 dB above the schematic's 12.3 dB; 3.1 dB of it is the gate's conductance
(section 14), the rest the drain's lower loss (496 ohm against 442 ohm on the schematic).

## 11. Figures on the extracted slice

`signoff run signoff/driver.toml` of `.ci/run` on 2 cores on a clean clone of commit 2da937a, the
slice on the sizes of `henbit size driver`, ending 2026-12-20 at 20:40: SIGNOFF OPEN, with only the
parts not built yet open; lock, rebuilt, drc, lvs and pex pass, and the fault cn_tripled is
caught. Gain at each corner's own temperature; K, mu and their common-mode twins the least over
-40, 27 and 125 C; the drains' current at the nominal feed of 100 uA, before the benches scale it:

| corner | gain_db | k_min | mu_min | kcm_min | mucm_min | iq_unscaled_ma |
|---|---|---|---|---|---|---|
| tt | 16.67 | 41.1 | 1.040 | 1.77 | 1.040 | 7.93 |
| ss_hot | 14.65 | 4.40 | 1.036 | 1.86 | 1.036 | 7.93 |
| ff_cold | 17.56 | 5.37 | 1.044 | 1.81 | 1.044 | 7.97 |

- gain (12 to 20 dB), k, mu, k_common_mode and mu_common_mode (each at least 1) are met at every
  corner and temperature. Gain has 2.6 dB to the window's floor at ss_hot and 2.4 dB to its top at
  ff_cold.
- The least K lies at ss_hot, -40 C, at 2.4 GHz; the least kcm at tt, -40 C, at 1.59 GHz. The
  least mu lies at 0.1 GHz at every point, where the output is nearly lossless; Rt sets it.
- K and mu were measured at the one bias that the ibias port gave (8 mA); the slice now takes its
  full-scale current from the reference at the trim code found (section 16), and per code 0 to 31
  they arrive with the DAC.
- Area: 9161 um2, against 12592 um2 for the first slice.
- The hand-drawn slice of commit 464a1e3 read 16.63, 14.61 and 17.54 dB and least K of 7.96, 14.98
  and 3.83 in its CI run ending 2026-12-20 at 12:27: C_N at 7.95 um sits nearer the neutral point
  than 7.75 um at ff_cold.

## 12. Large-signal figures on the extracted slice

The pwr bench (section 13) in the same signoff run:

| corner | op1db_dbm | OP1dB drive (dBm) | cin_change_pct | ampm_deg | vds_peak_v | M1's peak (V) | vdb_peak_v | spur_dbc | drain_eff_pct | itail at OP1dB (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.69 | -5.98 | 1.20 | 0.54 | 3.17 | 2.84 | 6.01 | -105.0 | 23.2 | 11.73 |
| ss_hot | 8.97 | -4.67 | 0.76 | 2.45 | 2.85 | 2.51 | 5.34 | -106.3 | 20.9 | 11.64 |
| ff_cold | 9.48 | -7.09 | 0.73 | 3.16 | 3.41 | 3.17 | 6.58 | -102.4 | 21.7 | 11.27 |

- OP1dB is +8.97 dBm or more, 0.97 dB over the specification's +8 dBm at ss_hot.
- Device stress is 3.41 V at most, against 3.6 V: M3's drain-source peak at ff_cold, with M1 at
  3.17 V beside it. The drains' peak against the substrate, 6.58 V, lies far below the kit's 12 V.
- Cin changes by 1.20% at most (limit 15%), and the stretch row ampm is met, 3.16 degrees at most.
- No spectral line between the harmonics rises above -102.4 dBc on any output or drain up to 3 dB
  past the OP1dB drive (limit -60 dBc), and the gain never rises above its small-signal value.
- The drains' average current rises from 8 mA to 11.3 to 11.7 mA at the OP1dB drive, as section 1.1
  of "henbit-bias: architecture" expects of the replica bias.
- A second computation agrees: the first level's gain (16.67, 14.64 and 17.57 dB) is the sp bench's
  gain_db within 0.01 dB.

## 13. The power sweep: drive list, settling and time step

Drive list. The gain window of the specification is 12 to 20 dB, and OP1dB lies between about +5
and +11 dBm for these stacks. The OP1dB drive therefore lies between -14 and 0 dBm. The list runs
from -35 dBm, 21 dB below the least, to +3 dBm, 3 dB past the greatest, with 1 dB steps from -10.5
to -3.5 dBm where the slice compresses. It is the same at every corner.

Settling. The drive moves these networks. Each figure is benches/post/settle.py on a one-level run
of the pwr deck at 0 dBm held for 120 cycles (`.param settle=120 levels=1 p1=0`), a fifth of the
cycles until each stays within exp(-5) of its step:

| network | tt | ss_hot | ff_cold | schematic, tt / ss_hot / ff_cold |
|---|---|---|---|---|
| cascode gates, v(xdut.c1) | 3.0 | 3.4 | 3.0 | 3.0 / 3.2 / 2.4 |
| gates, v(inp) | 2.6 | 3.4 | 2.2 | 1.8 / 2.8 / 2.0 |
| centre tap, v(inc) | 2.8 | 3.4 | 2.2 | 2.2 / 2.8 / 2.0 |
| cascode's source, v(xdut.x1) | 3.2 | 3.4 | 3.0 | 2.6 / 2.4 / 2.4 |
| drains' current, i(lop) | 1.6 | 2.0 | 1.6 | 1.0 / 1.6 / 1.2 |
| output's envelope | 1.0 | 1.0 | 0.8 | 0.8 / 0.8 / 1.0 |

Time constants in cycles of f0, on the extracted slice of commit 3c70484, whose layout commit
464a1e3 keeps, but for the last column; run on 2026-12-20 at 12:10 with the pwr deck of commit
464a1e3. The slowest is 3.4 cycles; five of them are 17.

The source pins sit at the balun's 0 V and move nothing. Each level is held for 30 cycles and
measured for 4. The tests fit the same networks at the three corners on the schematic and at
ff_cold on the extracted slice, hold the count to five time constants of the slowest, and compare
one level after 30 and after 120 cycles.

Time step. Until the reference came into the slice, the transient took at most 64 steps a cycle,
and the post script integrated each vector over the simulator's own time points, exact for straight
segments. At 128 steps a cycle the output
at -5 dBm moved by 0.001 dB and 0.26 degrees (tt, the first slice's extracted netlist, commit
0f8c1fc, run on 2026-12-19 at 23:30). The deck uses ngspice's default solver. KLU ran the first
slice in 60% of its time, but on this slice's extracted netlist at tt it stopped 8 ps into the
transient with "Timestep too small" at outp, and under signoff in the CI run of commit 3c70484 it
ran past its 30 minutes; the default solver runs through (2026-12-20, two levels of the deck), and
its spectral lines lie 15 dB lower (section 14).

Cost. One corner is 16 levels of 34 cycles, 544 cycles, about 15 one-core minutes on the extracted
slice. `.ci/run` on clean clones of commit 7760090, where signoff's bench runs take the cores first
and pytest no longer runs the whole deck again:

| cores | `.ci/run` | signoff's spec group | pytest beside or after signoff | pytest after signoff |
|---|---|---|---|---|
| 2 (`taskset -c 0,1`) | 2604 s | 1841 s | 281 s, after | 16 s |
| 8 | 1251 s | 977 s | 301 s, beside | 22 s |

With the sizing tool (commit 2da937a), `make netlists` first writes the twelve tables that the tool
reads, and pytest gains the tool's tests: `.ci/run` took 2326 s on 2 cores (spec group 1460 s,
pytest 335 s after signoff and 29 s for its run's tests) and 1128 s on 8 (spec group 820 s).

Other simulations ran on the machine during both, on its other six cores during the 2-core run
and beside the 8-core run.

With the reference, each iteration of the transient costs 1.7 times as much, and at 64 steps a
cycle one corner took 1250 to 1330 one-core seconds (the reference's design record, section 14).
The deck now takes at most 32 steps a cycle, and the post script takes each phasor through a cubic
spline of the time points and each peak from a parabola through the largest point and its
neighbours. Against 64 steps, the extracted slice's gain and OP1dB moved by at most 0.02 dB, AM-PM
by 0.11 degree, the spectral lines by 0.9 dB and the stress peak by 11 mV, low. The linear
stand-in of tests/test_pwr_deck.py reads 0.068 dB more output power and 23 mV more drain peak than
by hand, against 0.05 dB and 10 mV allowed (0.017 dB at 64 steps): two listed misses.

`.ci/run` on a clean clone of commit 46a6732 under `taskset -c 0,1`, with the reference, took
3640 s, 40 s past the budget of 60 minutes: set-up and build 12 minutes (the twelve device tables
6.5 of them), signoff's spec group 2156 s (the three pwr runs 828 to 862 s each), its faults 600 s,
and pytest's two halves at nice 19 another 5 minutes after signoff and 73 s for its run's tests.
One test failed there: its ngspice run at nice 19 beside signoff overran the tests' limit of 300 s.
The tests now set no time limit of their own.

## 14. The raised stack and the tapped-capacitor input

The first slice (commit 4c27a7b) missed OP1dB at ss_hot (+6.94 dBm) and device stress (M3 at
5.23 V at ff_cold) on its extracted netlist. The large-signal study chose the raised stack and a
series spiral at each input; "henbit-bias: architecture", section 1.2.2, replaced the spiral with
the tapped-capacitor input, and this slice draws it. Against the first slice:

| part | first slice | this slice |
|---|---|---|
| cascode gates | 2.4 V, Cb 40 um (share 0.05) | 0.93 VDD, Cb 10.5 um (share 0.34 extracted) |
| load lift | C1 18 um, C2 24 um, R' 1.09 kohm | C1 19.3 um alone, R' 589 ohm |
| input | the bench's tank at the gate pins | rfinp/rfinn through Cs 20 um; the gate tank from each gate to inc |
| gate bias and damping | Rb 40 sq; Ccm 21.6 um and Rcm 64 ohm at the gates | Rb 3 sq; Rcm 132 ohm at inc, Cdec 810 fF on the bias line |
| C_N | 8.0 um | 7.75 um |
| replica | one diode finger | M1's finger under M3's, and a follower |

Why the extracted slice has more gain than its schematic. The schematic gives M1 as one instance of
40 fingers; the extraction gives forty single fingers, with pre_layout = 0. At VGS = 0.87 V and
VDS = 1.73 V at tt with the drain at AC ground, the gate's conductance at f0 reads 1.83 mS for the
single instance and 0.13 mS for forty single fingers (0.09 mS with pre_layout = 0), and its
capacitance 608 fF and 755 fF (scratch .ac decks of one device, 2026-12-20, not kept). Through
the tapped input that difference is 3.1 dB of gain (the large-signal study record, section 2.6).
The first slice's extracted gain also sat 1.4 dB over its schematic. We size on the extracted slice,
which signoff judges: at the study's sizes (Rb 40 sq, C_N 8.0 um) it read 16.5 to 20.0 dB and K of
0.32 at ss_hot (signoff run of the working tree ending 2026-12-20 at 10:08).

Centring gain and K. Runs of the extracted sp deck of a signoff run, with only the instances named
changed in its netlist and the gate tank retuned by the gate probe at tt; least K over the nine
corner and temperature points, gain at each corner's own temperature. Working tree of 2026-12-20,
before commit 3c70484, with Cb at 12 um:

| Rb (sq) | C_N side (um) | gain tt / ss_hot / ff_cold (dB) | least K (where) |
|---|---|---|---|
| 40 | 8.0 | 19.2 / 16.8 / 20.5 | 0.29 (ss_hot, 125 C; five of the points) |
| 7.5 | 7.75 | 18.1 / 15.8 / 19.2 | 2.47 (ff_cold, -40 C) |
| 5 | 7.75 | 17.6 / 15.4 / 18.7 | 3.01 (ff_cold, -40 C) |
| 3 | 7.6 | 16.7 / 14.6 / 17.7 | 3.36 (ff_cold, -40 C) |
| 3 | 7.75 | 16.8 / 14.7 / 17.8 | 3.95 (ff_cold, -40 C) |
| 3 | 7.9 | 16.9 / 14.8 / 17.9 | 4.91 (ff_cold, -40 C) |
| 2 | 7.9 | 16.1 / 14.1 / 17.0 | 6.24 (ff_cold, -40 C) |

With Cb at 10.5 um and the tanks of the drawn slice, the same runs on the extracted netlist of the
signoff run of 2026-12-20 ending at 10:53 read least K 3.84 with C_N at 7.75 um and 4.76 at 7.9 um. We draw
7.75 um, the Cgd of section 3: with 3 squares of Rb the gain keeps 2.5 dB to the window's top at
ff_cold and 2.6 dB to its floor at ss_hot, and K stays near 4 (section 11).

The fault cn_tripled. Before the fault was planted on this slice we probed it as the fault builds
it: tests/faults/cn_tripled.patch applied to a copy of the tree of commit 3c70484 (C_N 13.42 um,
three times the area), `make layout`, extraction and the sp bench at the nine points (2026-12-20,
ending at 11:21). K reads -1.89, -2.07 and -1.69 at tt, ss_hot and ff_cold at their own
temperatures, from -2.07 to -1.67 over all nine, with its least between 4.0 and 5.2 GHz: the
neutralisation overshoots at every corner, and the fault fails the row k, as it names. Cin change
with C_N tripled was not probed: the slice is unstable there.

The line at 0.75 f0. The input-network probe saw -80.8 dBc on outn at 0.75 f0 at -9.5 dBm of
drive. It was the KLU solver's. On the extracted slice of commit 3c70484, one level at -9.5 dBm held
for 320 cycles at tt and ss_hot (2026-12-20): with KLU, the line on outn at 0.75 f0 over 4 cycles
read -87 to -90 dBc at cycles 40, 80 and 160 and -107 to -117 dBc at cycle 316, and over 16 cycles
the largest line sat at 0.9375 f0, the carrier's neighbour; with the default solver every line over
the same windows reads below -120 dBc. A 4-cycle window has its bins f0/4 apart, so 0.75 f0 is the
carrier's neighbour there: the line was the solution's cycle-to-cycle noise leaking into it, not an
oscillation, which would keep its frequency and level as the window grows and the solver changes.

## 15. The sizing tool

`henbit size driver -spec spec/driver.tcl -o build/driver` now carries out sections 2 to 9 and
writes the netlists, sizes.tcl and tanks.spice; the committed ones in cells/ and benches/ are its
output. It reads the sg13_hv_nmos tables of `henbit gmid` at 0.45 and 0.6 um through the gm/ID
lookup, at pre_layout 1 for the schematic and at pre_layout 0 for the extracted slice, which
Magic writes on every extracted device.

The tool models the extracted slice as a differential half-circuit at f0: the devices' gm, gds,
gmb and capacitances from the tables at each corner's quiescent point, the kit's rppd and
cap_cmim formulas (held to ngspice within 1% by tests/test_size_driver.py), and the drawn slice's
wiring capacitance between its nets, read off the extracted netlist of the signoff run of commit
e4fead5 (inp to x1 20.5 fF, outp to x1 21.9 fF, c1 to outp 17.7 fF, inp to vss and vb 59.6 fF
and ten smaller ones). The drawn fingers share their diffusions, 0.19 um against the 0.34 um that
the kit's model gives a lone finger, so the tool takes the difference of their drain junctions
from the model card's junction parameters: 31 fF less on each drain, 46 fF less on x. A test
holds the wiring table to each new extraction within 5% or 0.5 fF.

Each step, with the design's own choices:

| size | how | the design's choice |
|---|---|---|
| M1, M2 | gm/ID at tt gives the current density; 4 mA over it in whole fingers of the kit's widest finger (10 um) at its least length | gm/ID 7.3 /V, moderate inversion, where the first slice's width sweep peaked (section 2) |
| M3, M4 | one finger under each M1 finger, at 0.6 um where the kit rates VGS at 3.3 V | finger 0.75 of M1's |
| Rdt, Rdb | vcas as a ratio of vdd, the divider's Thevenin resistance | 0.928 vdd, 1.02 kohm |
| C_N | M1's Cgd at pre_layout 0 (75.1 fF; benches/cgd.sp reads 75.0 fF) plus the inp to x1 wiring (20.5 fF), 95.6 fF, from the Cin equation of "henbit-bias: architecture", section 1.3 | |
| Cb | the least share of the drain's swing on the cascode gate that holds every device at stress_max less a margin at the ff_cold peak, where the drain swings to twice vdd less 0.4 V; Cb gives that share at ff_cold | margin 0.2 V: the peak model read the drawn slice's ff_cold peak within 0.02 V (3.40 V against 3.42 V) |
| C1 | the lift R' whose swing at the edge of the ss_hot trough gives op1db_min less an allowance; the edge is where M1 or M3 reaches its vdsat while the stack carries the quiescent current and the fundamental | allowance 0.3 dB: the drawn slice compressed 1.39 dB past its edge (9.10 dBm against 7.71 dBm at ss_hot) |
| l_out, l_in | resonate the drain node (tanks out, gates at AC ground) and the gate node (source behind Cs, output tank in) at f0 at tt | |
| Rb | the gain at ff_cold by the model at gain_max less a margin | margin 1.8 dB: the model read the drawn slice 0.67 dB high at ff_cold |
| Cs | the source's half seen as (1 + Q^2) times itself at the gate | Q = 3 |
| Rs, Rt, Rc, Rcm, Cdec, the follower and Rf | kept from sections 7 to 9 | |

The sizes against the hand-drawn slice of commit 3c70484, which the drawing now follows:

| size | hand | tool |
|---|---|---|
| C_N side | 7.75 um | 7.95 um |
| Cs side | 20.0 um | 20.05 um |
| Rb | 3.0 squares | 2.8 squares |
| Rdb | 54.9 um | 54.55 um |
| Cb side | 10.5 um | 10.35 um |
| C1 side | 19.3 um | 19.2 um |
| l_out, l_in | 12.013 nH, 6.098 nH | 12.130 nH, 6.101 nH |
| M1 to M4 | one instance of 40 fingers | 40 instances of one finger (`ng=1 m=40`) |

M1 to M4 are now written as drawn. The kit's model adds its gate contact resistance of 35 ohm once
per instance, so the single instance of 40 fingers carried 35.9 ohm of gate resistance where the
drawn device has about 1.2 ohm.

The tool's predictions against the slice. "Extracted" is signoff's run of section 11 (gain from the
sp bench, Cin per side from the pwr bench's first level); "schematic" is the sp bench and one level
of the pwr bench at -35 dBm on cells/driver_slice.spice, as tests/test_size_driver.py runs them,
on the same clone on 2026-12-20. The tool reads both within 0.6 dB and 3%, against the
specification's proof of 2 dB and 20%:

| corner | gain predicted / extracted (dB) | Cin predicted / extracted (fF) | gain predicted / schematic (dB) | Cin predicted / schematic (fF) |
|---|---|---|---|---|
| tt | 17.26 / 16.67 | 810 / 802 | 13.68 / 13.16 | 986 / 965 |
| ss_hot | 15.17 / 14.65 | 768 / 765 | 11.99 / 11.47 | 902 / 887 |
| ff_cold | 18.19 / 17.56 | 871 / 860 | 14.24 / 13.69 | 1104 / 1079 |

The schematic sits 3.2 to 3.9 dB below the extracted slice and carries 120 to 220 fF more gate
capacitance. Its devices keep the kit's schematic default, pre_layout = 1, which adds an overlap
and fringe estimate: M1's Cgd reads 138.6 fF there against 75.0 fF at pre_layout 0
(benches/cgd.sp at tt), and Magic's extraction adds back only 20.5 fF of gate-drain wiring. C_N
is tuned to the extracted Cgd, so on the schematic the pair is under-neutralised and its gate
loads the tapped input more. Signoff judges the extracted slice, and the tool predicts both.

The tool's other figures against the same run: the peak model gives M3 3.40 V at ff_cold where the
pwr bench reads 3.41 V, and its OP1dB at the trough's edge lies 2.05, 1.27 and 1.89 dB below the
simulated OP1dB at tt, ss_hot and ff_cold. tests/test_size_driver.py holds these too.

## 16. With the reference

The slice now takes its full-scale current from the reference (the reference's design record) at
the trim code that each bench's search finds, in place of the ibias port. signoff's figures on the
extracted slice in the CI run of commit 46a6732 on two cores, 2026-12-21, each a corner at -40, 27
and 125 C:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| trim code found | 9, 8, 8 | 11, 11, 11 | 6, 6, 6 |
| itail_trimmed (mA) | 8.090, 7.946, 7.919 | 7.983, 8.024, 7.968 | 8.041, 8.103, 8.101 |
| itail_untrimmed, code 8 (mA) | 7.891, 7.946, 7.919 | 7.405, 7.440, 7.385 | 8.525, 8.591, 8.588 |
| startup (us) | 3.86, 4.16, 4.83 | 4.28, 4.57, 5.25 | 3.56, 3.83, 4.47 |
| least K | 39.4, 57.9, 151 | 4.41, 5.00, 6.18 | 5.34, 6.20, 8.25 |
| least mu | 1.041, 1.040, 1.040 | 1.037, 1.037, 1.036 | 1.045, 1.045, 1.044 |
| least K, common mode | 1.87, 2.16, 2.70 | 1.94, 2.21, 2.78 | 1.85, 2.10, 2.59 |

At the corners' own temperatures:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gain (dB) | 16.64 | 14.63 | 17.59 |
| OP1dB (dBm) | 9.73 | 9.00 | 9.49 |
| Cin change (%) | 1.25 | 0.80 | 0.70 |
| device stress (V) | 3.17 | 2.85 | 3.40 |
| spectral line (dBc) | -85.0 | -77.7 | -81.4 |
| AM-PM (degree) | 0.62 | 2.65 | 3.20 |
| supply rejection (%/V) | 2.61 | 3.08 | 7.04 |

The trimmed current lies within 1.3% of 8 mA at every point, and 40 mismatch samples at tt give
7.898 to 8.099 mA. Holding the start-up code while the die goes to the other temperatures gives
7.891 to 8.149 mA. Every row is met. The spectral lines lie 20 dB above those of the ideal source
(-102 to -106 dBc). They sit at a quarter and three quarters of f0, the resolution of the four
measured cycles, where a bias still moving within them shows; the bias line settles behind the
reference more slowly than the settle count (the reference's design record, section 13). They stay
18 dB inside the limit of -60 dBc.
