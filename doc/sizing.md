# Sizing of the driver slice: hand calculation

Every size in cells/*.spice and cells/sizes.tcl comes from this page.
The sizes are hand-written for now; `henbit size driver` will compute them later.
Probe figures come from `make probes` (benches/cgd.sp, benches/probe_drain.sp, benches/probe_gate.sp,
benches/probe_swing.sp) on the schematic at tt, 27 C, 3.3 V, run on 2026-12-19, unless a line says otherwise.
"Extracted" means the netlist that `signoff extract signoff/driver.toml driver_slice` wrote from the
layout of commit 0f8c1fc (build/extracted/driver_slice.spice, resistance and capacitance), probed with
`make probes NETLIST=build/extracted/driver_slice.spice`.
Sections 10 to 12 give the figures of later runs, which they name.
The probes and the sp bench scale the replica's feed once so that the quiescent current is 8 mA,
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
- In the slice M1 sits at VDS = 1.17 V (`benches/probe_drain.sp`, vx_v).
- At 4 mA and VDS = 1.17 V: VGS = 0.875 V (`benches/cgd.sp`, vgs_q); gm = 29.2 mS, gm/ID = 7.3 /V
  (dc sweep of one device: gm = d ID / d VGS at 4 mA).
- The gate has about 1.1 mS of input conductance per side at f0 with the drain at AC ground
  (one device, W = 300 um, VGS = 0.92 V). It does not change with the finger count (15 to 120
  fingers: 1.25 to 1.13 mS), so it is the model's channel, not the gate's poly. It sets most of the input loss, and it grows faster than gm with W.
- Why 400 um: schematic sp bench at tt, with all other sizes as first drawn (C1 16 um, C2 28 um,
  vcas 2.0 V) and the tanks tuned anew for each: W = 300 um gave 15.31 dB, 400 um 15.55 dB,
  600 um 15.04 dB (at 600 um the input resistance per side fell to 212 ohm).

## 3. Neutralisation C_N

- C_N = Cgd of M1, the whole gate-drain capacitance with overlap (architecture section 1.3;
  "Efficiency Enhancement Techniques for CMOS RF Power Amplifiers", section 5.4, equation 5.4).
- Cgd from an .ac probe (`benches/cgd.sp`): Im(I_g) / (2*pi*f0*V_d) = 97.0 fF at VGS = 0.875 V, VDS = 1.17 V.
  PSP's own [cgd] at the same point is -7.8 fF (design review DR-1): it is not used.
- cap_cmim at 1.5 fF/um2: side = sqrt(97.0 / 1.5) = 8.04 um; drawn 8.0 um x 8.0 um = 96.0 fF.
- The extracted devices carry pre_layout = 0, which takes the model's own overlap estimate out
  (Cgd 80.9 fF at the same point); the layout's gate-to-drain wiring brings part of it back.
- Least K on the extracted slice against the side of C_N (the sp deck of the signoff run of
  2026-12-19 21:25, with only the C_N instances of the extracted netlist changed):

| C_N side (um) | C_N (fF) | k_min tt | k_min ff_cold |
|---|---|---|---|
| 6.5 | 63 | 1.36 | 0.93 |
| 7.0 | 74 | 1.73 | 1.10 |
| 7.5 | 84 | 2.71 | 1.42 |
| 8.0 (drawn) | 96 | 14.2 | 2.32 |
| 8.5 | 108 | 2.45 | 17.6 |
| 13.86 (area x 3) | 288 | -2.17 | -1.81 |

  The neutral point lies between 8.0 and 8.5 um and moves with the corner. With C_N tripled K is
  negative at every corner (tt -2.17 at 5.2 GHz, ss_hot -2.52 at 4.8 GHz, ff_cold -1.81 at 5.8 GHz):
  this is the recorded probe that architecture section 1.3 asks for before the fault cn_tripled is
  planted, and it points at the row k.

## 4. Cascodes M3/M4

- sg13_hv_nmos at L = 0.6 um, where the kit rates VGS at 3.3 V (design review DR-3).
- W = 300 um as 40 fingers of 7.5 um: the same finger count as M1, so that each M1 finger has its cascode beside it.
- A smaller cascode puts less capacitance on the drain: with the first sizes, gain at tt was 14.98 dB
  with 400 um and 15.55 dB with 300 um.
- Source of M3 at DC: vcas - VGS3 = 2.39 V - 1.22 V = 1.17 V.

## 5. Cascode gate bias

- Divider on rppd (260 ohm/sq at tt), w = 2 um: Rtop 5.3 sq (1.4 kohm), Rbot 14.25 sq (3.7 kohm).
  vcas = 2.395 V at tt (`benches/probe_drain.sp`, vcas_v, the ends' resistance included; `make probes`
  on the tree of commit 4c27a7b, 2026-12-20). The divider draws 0.64 mA, and its Thevenin resistance
  is 1.02 kohm.
- vcas = 2.4 V puts M1 at 1.17 V, well in saturation; the first sizes had 2.0 V and M1 at 0.84 V.
- Feed resistor per side, Rc: 3.8 sq (1.0 kohm), so that the two cascode gates are apart at RF.
- Bypass per side, Cb: cap_cmim 40 um x 40 um = 2.4 pF. The pole of Rc and Cb is at 66 MHz, below the band.
- Share of the drain swing on the cascode gate: about Cgd3 / (Cgd3 + Cb) = 0.046 (`benches/probe_gate.sp`,
  cascode_gate_share). This is a weak partial bypass.
  A smaller Cb puts more of the swing on M3's gate (DR-3) but costs gain: with the first sizes,
  Cb = 12 um x 12 um gave a share of 0.28 and 11.53 dB at tt, 4.0 dB less than Cb = 40 um.
- Why the divider and Rc are this low. Under drive M3's gate charge changes, and the two cascode
  gates move together. They settle through Rc and the divider with the time constant
  (Rc + 2 Rth) (Cb + Cgg3) = (1.0 + 2 * 1.02) kohm * 2.7 pF = 8.2 ns, 14.4 cycles of f0 at tt.
  The first slice had Rc = 9.9 kohm and a 6.6 kohm divider (0.1 mA): 109 cycles by the same sum.
  The power sweep holds each level for five of these time constants (section 13), which was about
  500 cycles a level then, or about an hour a corner on the extracted slice.
  The lower resistances cost 0.54 mA from vdd (1.8 mW at tt). Gain moved by +0.01 to +0.02 dB and
  least K by under 1% on the schematic's sp bench at the three corners.

## 6. Output tap divider C1/C2, Rt and the output tank

- C1, series from each drain to rfp/rfn: 18 um x 18 um = 486 fF (X1 = 187.1 ohm at f0).
- C2, from rfp/rfn to vss: 24 um x 24 um = 864 fF (X2 = 105.3 ohm).
- 50 ohm || C2 = 40.8 - j19.4 ohm; with C1 in series, 40.8 - j206.5 ohm.
  As a parallel pair at the drain: R' = (40.8^2 + 206.5^2) / 40.8 = 1.09 kohm per side (2.17 kohm
  differential), C' = 424 fF.
- Rt, rppd 9.5 sq (2.54 kohm with its ends) from each tap to vss: a DC path for rfp/rfn, and loss
  where the tank shorts the drain, which keeps mu above 1 at the band's ends. It takes 2% of the output power.
- Drain node per side: C' + M3's drain = 559 fF (`benches/probe_drain.sp`, drain_c_ff); 578 fF extracted.
  Tank: l_out = 1 / (w0^2 * 559 fF) = 14.8 nH; its loss R_p = q_tank * w0 * l_out = 1.63 kohm.
  benches/tanks.spice holds 14.3 nH, tuned on the extracted slice's 578 fF.
- R_d per side = (R' with the stack's own loss: 957 ohm, drain_r_ohm) || 1.63 kohm = 602 ohm.
- Share of the drain power that reaches the load: eta = R_d / R' = 0.55.
- A higher lift gives more gain and more swing for each milliwatt: the first sizes (C1 16 um,
  C2 28 um) lifted the load to 1.95 kohm per side, which a first large-signal probe of those sizes showed
  swinging the drain to 7.9 V at ff_cold.

## 7. Bias resistor Rb, common-mode damping and the input tank

- Rb: rppd, 40 sq (10.4 kohm) from the bias line to each gate. It adds 0.1 mS per side to the gate's
  own conductance and keeps the gates at the replica's voltage.
- Common-mode damping: Ccm, cap_cmim 21.6 um x 21.6 um = 700 fF, from each gate to a node mcm;
  Rcm, rppd w = 10 um, l = 2.2 um (57 ohm body and 2 x 3.5 ohm ends, 64 ohm) from mcm to vss.
  - Why: in common mode C_N adds to Cgd instead of cancelling it, so twice Cgd feeds the
    M1-drain swing back to the gates. The extracted slice before this network gave kcm_min 0.70
    and mucm_min 0.69 at tt, -40 C (signoff run of 2026-12-19, 20:45); the schematic gave 1.8 to 2.6.
  - Differential signals leave mcm at AC ground: each gate sees 700 fF more, and no loss.
  - Common mode: both gates push current into Rcm, 2 x 64 ohm per side in series with 700 fF
    (X = 130 ohm at f0): G = 128 / (128^2 + 130^2) = 3.8 mS per side at f0.
  - 2 x Rcm = 1 / (w0 * Ccm) gives the most conductance for a given Ccm.
  - Cost: 0.3 dB of gain at tt and at ss_hot on the schematic (15.18 to 14.89 dB, 12.74 to 12.44 dB),
    because the input tank shrinks to 5.9 nH and its own loss grows.
- Gate node per side at f0 with the output tank: 1403 fF and 412 ohm on the schematic,
  1526 fF and 2.62 kohm extracted (`benches/probe_gate.sp`). The extracted gate loses less: its
  devices have less overlap (section 3), so C_N cancels a little more than Cgd and part of the
  gate's own conductance.
- Input tank (the bench's, standing for the predriver's), tuned on the extracted slice:
  l_in = 1 / (w0^2 * 1526 fF) = 5.42 nH; R_p = q_tank * w0 * l_in = 596 ohm.
- Input resistance per side on the schematic: 412 ohm || 650 ohm (its own 5.9 nH tank) = 252 ohm;
  a 50 ohm source leaves k = 252 / 302 = 0.83 of its open-circuit voltage on the gate.

## 8. Gain, by hand

Per side, with the source's open-circuit amplitude Vs and 50 ohm: P_av = Vs^2 / 400 ohm;
the drain current is gm * k * Vs; the load gets eta * (gm * k * Vs)^2 * R_d / 2.

G = 200 ohm * eta * gm^2 * R_d * k^2 = 200 * 0.55 * (29.2 mS)^2 * 602 ohm * 0.83^2 = 39, or 15.9 dB.

The schematic sp bench with its own tanks (14.8 nH and 5.9 nH) gave 14.89 dB at tt (run of
2026-12-19 20:58). The hand figure leaves out the current that the node between M1 and M3 takes,
about 1 dB. The extracted slice gives 16.41 dB (section 11): its gate loses less (section 7).

## 9. Replica

- One finger of M1: W = 10 um, L = 0.45 um, diode-connected; N = 40.
- ibias = itarget / (2 * 40) = 100 uA gives 8.41 mA at tt: the replica sits at VDS = 0.88 V and M1 at 1.17 V.
  The benches scale ibias once to reach 8 mA (8.03 mA after one step at tt), as the start-up trim will.
  The reference and DAC (architecture section 1.4) must cover this 5% offset in their trim range.

## 10. Figures on the schematic

`signoff sim signoff/driver.toml sp --schematic --corner CORNER`, run on 2026-12-20 at 00:13 on the
tree of commit 4c27a7b, with the tanks of benches/tanks.spice (tuned on the extracted slice), at each
corner's own temperature:

| corner | gain_db | k_min | mu_min | kcm_min | mucm_min | iq_ma |
|---|---|---|---|---|---|---|
| tt | 14.71 | 8.75 | 1.023 | 3.81 | 1.023 | 8.03 |
| ss_hot | 12.48 | 10.05 | 1.020 | 5.05 | 1.020 | 8.00 |
| ff_cold | 15.70 | 7.51 | 1.027 | 3.15 | 1.028 | 8.07 |

## 11. Figures on the extracted slice

`signoff run signoff/driver.toml` of `.ci/run` on a clean clone of commit 4c27a7b, ending 2026-12-20
at 00:42: SIGNOFF OPEN; lock, drc, lvs and pex pass, and the fault cn_tripled is
caught. Rows of the specification (the least over -40, 27 and 125 C for K and mu):

| corner | gain_db | k_min | mu_min | kcm_min (stretch) | mucm_min (stretch) |
|---|---|---|---|---|---|
| tt | 16.42 | 9.93 | 1.040 | 1.73 | 1.040 |
| ss_hot | 13.84 | 3.73 | 1.036 | 1.95 | 1.036 |
| ff_cold | 17.73 | 2.25 | 1.044 | 1.51 | 1.044 |

- gain (12 to 20 dB), k (at least 1) and mu (at least 1) are met at every corner.
- K and mu are measured at the one bias that the ibias port gives (8 mA); per code 0 to 31 they
  arrive with the DAC.
- The least mu lies at 0.1 GHz at every point, where the output is nearly lossless; Rt sets it.
- Area: 12592 um2 (103.6 um x 121.1 um).
- Against the first cascode bias (signoff run on commit 0f8c1fc, 2026-12-19 21:25), gain moved by
  0.01 dB and least K by -0.42 (tt), +0.02 (ss_hot) and -0.07 (ff_cold).

What the layout changed, from the runs of its second round (2026-12-19):
- Before the common-mode network and the vss star, the extracted slice gave kcm_min 0.70 and
  mucm_min 0.69 (tt, -40 C). The shared vss metal between the output's return and M1/M2's sources
  coupled the common mode back to the gates: with those resistors scaled by 0.001 kcm_min rose to 2.45.
- The gate's feed through the generator's thin ring cost 3.7 dB at ss_hot once Ccm loaded the gate;
  straps on both sides of each ring brought the gate wiring from 24 ohm to 0.9 ohm.

## 12. Large-signal figures on the extracted slice

The pwr bench (section 13) in the same signoff run:

| corner | op1db_dbm | OP1dB drive (dBm) | cin_change_pct | ampm_deg | vds_peak_v | vdb_peak_v | drain_eff_pct | itail at OP1dB (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 7.54 | -7.88 | 0.04 | 11.3 | 4.73 | 6.30 | 17.1 | 9.35 |
| ss_hot | 6.94 | -5.89 | 0.08 | 5.8 | 4.32 | 5.70 | 15.9 | 9.31 |
| ff_cold | 8.22 | -8.53 | 0.70 | 21.6 | 5.23 | 7.02 | 18.4 | 9.55 |

- OP1dB misses the specification's +8 dBm at ss_hot (by 1.06 dB) and at tt (by 0.46 dB).
- Device stress misses 3.6 V at every corner. The worst peak is M3's drain-source voltage at each
  level, as the weak bypass of section 5 leaves the stack sharing little of the swing.
- Cin changes by 0.7% at most (limit 15%). The stretch row ampm misses its 5 degrees at every
  corner: the output phase starts to move about 4 dB below the OP1dB drive.
- No spectral line between the harmonics rises above -109 dBc at any level (spur_dbc), and the gain
  never rises above its small-signal value (gain_expansion_db = 0).
- The drains' average current rises from 8 mA to 9.3 to 9.6 mA at the OP1dB drive, as section 1.1 of
  "henbit-bias: architecture" expects of the replica bias.
- Two second computations agree. The first level's gain (16.42, 13.83, 17.75 dB) is the sp bench's
  gain_db within 0.02 dB. The swing probe (benches/probe_swing.sp, one drive a run, on the extracted
  slice of commit 0f8c1fc) put OP1dB at about +6.9 dBm at ss_hot and M3 at 5.1 V at ff_cold.
- The rows op1db and device_stress stay on signoff/pending. The large-signal study finds a stack
  that meets both on its schematic (its section 5); the slice here is not redrawn yet.

## 13. The power sweep: drive list, settling and time step

Drive list. The gain window of the specification is 12 to 20 dB, and OP1dB lies between about +5
and +11 dBm for this stack (+11.0 dBm is the most that the extracted slice gives at any drive). The
OP1dB drive therefore lies between -14 and 0 dBm. The list runs from -35 dBm, 21 dB below the least,
to +3 dBm, 3 dB past the greatest, with 1 dB steps from -10.5 to -3.5 dBm where this slice
compresses. It is the same at every corner.

Settling. The drive moves these bias networks (time constants in cycles of f0):

| network | what the drive moves | time constant |
|---|---|---|
| cascode gates, common mode, through Rc and the divider | M3's gate charge under swing | 14.4 (tt), 17.1 (ss_hot), 11.9 (ff_cold) |
| output and input tanks | the drains' average current and the gate swing | about 2 (2 Q_loaded / w0) |
| gates through Rb and the bench's 10 nF DC block | nothing that we could see: the gates' mean stayed within 0.01 mV of its value before the drive | |

The cascode gates' figures are fits to the cycle means of v(xdut.c1) after a step from no drive to
-5.5 dBm (the pwr deck on the schematic with `.param settle=300 levels=1 p1=-5.5`, run on
2026-12-19 at 23:45). Five time constants at ss_hot are 86 cycles, so each level is held for 90
cycles and then measured for 4. With the first cascode bias the same step settled with about 100
cycles at ff_cold and moved the output phase by 0.75 degrees between 30 and 600 cycles; section 5
gives the change.

Time step. The transient takes at most 64 steps a cycle, and the post script integrates each vector
over the simulator's own time points, exact for straight segments. At 128 steps a cycle the output
at -5 dBm moved by 0.001 dB and 0.26 degrees (tt, the extracted slice of commit 0f8c1fc, run on
2026-12-19 at 23:30). The KLU solver ran that extracted slice in 60% of the default solver's time, with the
same output amplitude and phases to 6 digits (the kit's start-up file warns that KLU does not yet
solve every simulation right).

Cost. One corner is 1504 cycles, about 12 minutes on one core of this machine with the three
corners at once, and 68 MB of memory.

The tests hold the bench to hand calculations and to a second simulation: power and phase against
ngspice's `fourier`, Cin, output power, efficiency and peak voltage on a linear stand-in, the 1 dB
point, the stress maximum and spur_dbc on synthetic sweeps, settling after 90 and 360 cycles at every
corner, and the whole deck on the extracted slice in 4 GB.
