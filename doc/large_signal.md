# Large-signal study of the driver slice

The first slice meets gain, K and mu, but on its extracted netlist its OP1dB is +6.9 dBm at ss_hot
and its cascode sees 5.2 V drain-source at ff_cold (the sizing notes, section 14). This page finds
a stack that meets every row together. It records seven netlists, each worked by hand and then run
through the project's own sp and pwr benches at tt, ss_hot and ff_cold, and it chooses one, captap
(section 2.6), which the slice in cells/ and its layout now draw.

The figures of the first six candidates come from `make study CANDIDATE=NAME CORNER=CORNER`, run on
the tree of commit 81539cc on 2026-12-20 between 03:10 and 03:12, with the first slice's pins. The
benches have since moved to captap's pins (the source pins and the gate tank's centre tap), so
`make study` now refuses those six with one line that names that commit; their netlists stay here
as they ran. captap's figures come from the same target on the tree of commit 3c70484. The target
writes the sp and pwr decks with the candidate's tanks into build/study/NAME/ and runs
`signoff sim ... --schematic` on them. Gain and
the pwr figures are at the corner's own temperature; K and mu are the least over -40, 27 and 125 C.
Device figures by hand come from the tables of `henbit gmid` (build/gmid, `make gmid`). Other probe
figures come from `make probes CORNER=ss_hot NETLIST=... TANKS=...` on the same tree. The sizes
themselves came from sweeps of the share, the gate's level, the lift and the inductor made with
scratch scripts that the repository does not keep; no figure on this page comes from them.

## 1. What binds

Three facts set the problem.

- At ff_cold, 3 dB past its OP1dB drive, the tuned drain swings to about twice VDD, 6.5 to 7.0 V,
  whatever the sizes. Two stacked devices must split that within 3.6 V each. The cascode's source
  follows its gate, so the gate has to carry a share s of the drain swing on top of its DC level Vc.
- At ss_hot, at +8 dBm, the drain's trough is VDD minus the swing, and the stack must still carry
  its quiescent current plus the fundamental there. A high gate or a large share starves M1 at the
  trough, a low one leaves M3 in triode.
- When the cascode's source swings, the current into the capacitance C_x at node x has to pass
  M3's channel, and M1's output conductance sees the swing too. The stack then loads its own drain
  with about s (gds1 + w0^2 C_x^2 / gm3). At ss_hot with s = 0.40, gds1 = 0.54 mS, gm3 = 17 mS
  and C_x about 0.42 pF (M1's drain, C_N and M3's source) this is 0.72 mS, 1.4 kohm across the
  drain. `make probes` puts it at 1.16 kohm
  for the candidate raised (drain_r_ohm 391 ohm against the 589 ohm lift). This loss costs the stack
  about 2.5 dB of gain at ss_hot, where the first slice had 0.48 dB to spare on its schematic.

The load lift follows from OP1dB. C1 alone, 19.3 um x 19.3 um (559 fF), lifts the 50 ohm half
of the load and Rt to R' = 589 ohm per side with C' = 512 fF. +8 dBm is 3.15 mW a side, so the
drain swings A = sqrt(2 * 3.15 mW * 589 ohm) = 1.93 V. The first slice's 1.09 kohm lift needs 2.6 V
for the same power, more than the trough allows at 3.135 V.

For a two-device stack the hand checks are, with A_ss = 1.93 V and A_ff about 3.05 V:

| end of the swing | node | condition |
|---|---|---|
| ss_hot trough, +8 dBm | c1 = Vc - s A_ss | x = c1 - VGS3(12 mA) above M1's 0.4 V saturation, drain - x above M3's |
| ff_cold peak, 3 dB past | c1 = Vc + s A_ff | x = c1 - VTH3(VSB about 3 V), x and 6.5 V - x both at 3.6 V or less |

VGS3 at 12 mA and VSB 0.6 V is 1.56 V at ss (300 um, L 0.6 um), and VTH3 near zero current at
VSB 3.2 V is about 1.15 V at ff. Solving both ends gives s near 0.4 with Vc near 0.93 VDD.

## 2. The candidates

### 2.1 raised: two devices, the cascode gates raised to 0.93 VDD

The first slice's core (cells/drv_core.spice) with a new drv_io. A divider of 1 kohm Thevenin sets
vcas at 0.93 VDD (2.91 V at ss_hot), Rc is 1 kohm, and Cb shrinks from 40 um to 12 um (216 fF),
which leaves a share of 0.40 of the drain swing on each cascode gate at ss_hot (0.37 at tt). C1 alone
lifts the load to 589 ohm. The replica gets a matching cascode (section 4).

By hand:
- ss_hot trough at +8 dBm: the drain is at 1.21 V, c1 at 2.91 - 0.40 * 1.93 = 2.14 V, x at
  2.14 - 1.56 = 0.58 V. M1 holds its 12 mA with 0.18 V to spare, and M3's 0.63 V across it is at
  its saturation edge. The stack starts to compress near +8 dBm, so OP1dB is about +8 dBm.
- ff_cold peak: c1 at 3.22 + 0.36 * 3.05 = 4.32 V, x at 3.17 V. M1 sees 3.17 V and M3 3.33 V.
- Gain at ss_hot by the sizing notes' formula: R_d = 589 || 1320 (tank) || 1160 (stack) = 301 ohm,
  eta = 0.51, gm = 23 mS, k = 0.855, so G = 200 eta gm^2 R_d k^2 = 11.9, or 10.7 dB. The formula ran
  1 dB high on the first slice.

### 2.2 stepup: raised with an input step-up

The gain that raised loses goes into the input instead. The gate's own resistance at ss_hot is
522 ohm (gate_r_ohm), and the 50 ohm source leaves only 0.855 of its open-circuit voltage on it. A
series inductor from each input to its gate, 3.5 nH, with the gate's capacitance as the shunt arm,
turns the source toward the gate's resistance: the input then reads 59.5 ohm (gate_r_ohm at ss_hot)
and the bench's input tank falls from 6.14 to 2.90 nH. Everything behind the gates is raised's.

The kit has no inductor model. The study's model (spiral_estimate.spice) is a 3.5 nH spiral of
3.5 turns, 12 um wide and about 223 um across, on TopMetal1 and TopMetal2 in parallel. The kit's
sheet resistances give Q = 17 for its metal alone, and we take Q = 10. Each inductor takes about
0.05 mm2, four times the area of the whole first slice.

By hand: a lossless match from 50 ohm to 522 ohm would raise the gate's voltage by 5.5 dB. The
inductor at Q = 10 against the match's own Q of 3.1 takes about 1.2 dB, and the bench's tank across
the port (319 ohm against 50 ohm) about 0.6 dB: +3.7 dB over raised, 14.4 dB at ss_hot by the formula.
The output side, and with it the trough, the peak and OP1dB, are raised's.

### 2.3 selfbias: each cascode gate biased from its own drain, share 0.49

Each cascode gate takes its DC from its own drain through 20 kohm, with 123 kohm to vss (0.86 of the
drain's average), and a 96 fF bypass leaves 0.49 of the swing on it. The network settles in about
ten cycles of f0.

By hand:
- ss_hot trough: c1 at 0.86 * 3.135 - 0.49 * 1.93 = 1.75 V, x at 0.19 V. M1 is starved before
  +8 dBm; x reaches 0.4 V at a swing of 1.5 V, so OP1dB is about +5.9 dBm.
- ff_cold peak: c1 at 2.98 + 0.49 * 3.05 = 4.47 V, x at 3.32 V; M1 3.32 V, M3 3.18 V.
- Gain: 10.7 dB by the formula, as for raised, which counts the loss at x only through the
  drain's resistance; the run gives 2.3 dB less.

### 2.4 stack3: three devices a side

M1, M3 and M5 (M5 300 um at L = 0.6 um). The middle gates sit at 0.70 VDD with a share of 0.16,
the top gates at 0.98 VDD, as near VDD as a divider goes, with a share of about 0.5.

By hand:
- ss_hot trough at +8 dBm: the drain is at 1.21 V and must hold three devices. The top gate sits
  at 3.07 - 0.5 * 1.93 = 2.10 V, so y (M3's drain) is at 0.54 V; the middle gate at 1.89 V puts x
  at 0.41 V. M3 then has 0.13 V across it: the stack carries 12 mA at no swing of +8 dBm. It keeps
  0.4 V across each device up to a swing of about 1.2 V, so OP1dB is about +3.9 dBm.
- ff_cold peak: the top gate reaches 4.93 V and y 3.73 V, so M5 sees 2.8 V; the middle gate
  2.91 V puts x at 1.9 V, so M3 sees 1.8 V and M1 1.9 V.
- To keep 0.4 V across each device at the trough, the top gate's DC would have to be about 3.4 V at
  ss_hot, above the 3.135 V supply: the cap that the plan foresaw.

### 2.5 Two variants of stepup

- stepup_m1long: M1 and M2 at L = 0.6 um, where the kit rates the HV-NMOS's VGS at 3.3 V, widened
  to 600 um in 60 fingers to keep gm at 4 mA, and C_N grown to 9.8 um with their Cgd. Its gate
  capacitance nearly doubles, and the same inductor no longer matches it.
- stepup_q8: stepup with the inductor's Q taken at 8 instead of 10, to show what the gain owes to
  the estimate.

### 2.6 captap: raised with a tapped-capacitor input

The series spiral of stepup cannot be signed off ("henbit-bias: architecture", section 1.2.2), so
captap matches the input the way the slice already loads its output. Each 50 ohm half of the source
reaches its gate through a series cap_cmim Cs (20 um, 600 fF), and the input tank moves from the port
to the gates, where it resonates the gate with Cs and supplies the inductive part of the match. It is
a bench tank like the output's, from each gate to a centre tap inc, so the gates take their DC
through it. inc carries only common-mode current, so the common-mode damping sits there: Rcm (2 um
by 0.75 um of rppd) from inc to the bias line, which Cdec (36 um by 15 um, 810 fF) holds at AC
ground. Each source pin has 10.4 kohm to vss, as Rt gives each output tap. Everything behind the
gates is raised's, but for the sizes that the extracted slice set (the sizing notes, section 14):
Rb 3 squares, C_N 7.75 um, Cb 10.5 um.

By hand, at tt: `make probes` on captap's schematic reads each gate at 1194 fF and 176 ohm with the
source behind Cs. Taking out the source's branch (50 ohm in series with 600 fF, 1.96 mS and 5.96 mS
of susceptance) leaves the gate's own 652 fF and 3.73 mS, of which Rb (841 ohm) gives 1.19 mS. The
gate tank (6.925 nH at Q = 10) adds 1.31 mS of loss. Seen from the gate, the source is 510 ohm in
parallel, fed by Vs through 160 ohm, so at resonance the gate carries Vs x (510 || 198 ohm) / 160 ohm
= 0.89 Vs, against about 0.86 Vs on raised's gate from a plain 50 ohm. On the schematic the match
thus buys little: the device's own gate conductance, 2.5 mS, eats it. On the extracted netlist
the gate probe reads 1356 fF and 291 ohm with the source, which leaves the gate 1.48 mS in all,
Rb's 1.19 mS and only 0.29 mS of its devices (the sizing notes, section 14, says why); with its own
6.10 nH tank the same sum gives 1.27 Vs, 3.1 dB more.

## 3. Figures

Rows and limits are the specification's; K and mu are the least over the three temperatures. A
figure that misses its row is marked "(miss)"; ampm and efficiency are stretch rows.

| candidate | corner | gain_db | k_min | mu_min | kcm_min | mucm_min | op1db_dbm | cin_change_pct | ampm_deg | vds_peak_v | vdb_peak_v | spur_dbc | drain_eff_pct | gain_expansion_db |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| raised | tt | 11.89 (miss) | 4.97 | 1.040 | 2.78 | 1.040 | 9.12 | 0.34 | 1.6 | 3.03 | 5.92 | -111 | 21.9 | 0 |
| raised | ss_hot | 9.55 (miss) | 4.08 | 1.036 | 2.94 | 1.036 | 8.61 | 0.19 | 0.3 | 2.70 | 5.27 | -112 | 20.3 | 0 |
| raised | ff_cold | 13.23 | 5.44 | 1.044 | 2.64 | 1.044 | 9.11 | 0.73 | 3.5 | 3.33 | 6.55 | -109 | 20.8 | 0 |
| stepup | tt | 14.42 | 6.82 | 1.040 | 3.22 | 1.040 | 9.22 | 0.47 | 1.4 | 3.02 | 5.96 | -112 | 21.5 | 0 |
| stepup | ss_hot | 12.48 | 5.91 | 1.036 | 3.37 | 1.036 | 8.29 | 0.42 | 0.2 | 2.66 | 5.25 | -111 | 18.9 | 0 |
| stepup | ff_cold | 15.31 | 7.10 | 1.044 | 3.08 | 1.044 | 8.89 | 0.62 | 3.2 | 3.26 | 6.49 | -111 | 19.6 | 0 |
| selfbias | tt | 10.57 (miss) | 5.65 | 1.040 | 3.05 | 1.040 | 8.44 | 0.60 | 1.1 | 2.97 | 5.65 | -111 | 19.5 | 0 |
| selfbias | ss_hot | 8.37 (miss) | 4.58 | 1.036 | 3.15 | 1.036 | 6.26 (miss) | 0.85 | 1.4 | 2.47 | 4.78 | -112 | 13.6 | 0 |
| selfbias | ff_cold | 11.72 (miss) | 6.10 | 1.044 | 2.96 | 1.044 | 9.42 | 0.28 | 0.4 | 3.42 | 6.49 | -103 | 21.8 | 0 |
| stack3 | tt | 12.11 | 18.2 | 1.040 | 8.73 | 1.040 | 6.55 (miss) | 0.34 | 3.7 | 2.29 | 5.21 | -112 | 12.7 | 0 |
| stack3 | ss_hot | 9.05 (miss) | 17.9 | 1.036 | 9.62 | 1.036 | 3.74 (miss) | 0.85 | 1.8 | 2.06 | 4.38 | -32 | 7.6 | 0 |
| stack3 | ff_cold | 13.82 | 16.0 | 1.044 | 7.98 | 1.044 | 7.41 (miss) | 0.69 | 5.8 | 2.57 | 5.88 | -111 | 14.3 | 0 |
| stepup_m1long | tt | 9.38 (miss) | 7.27 | 1.040 | 4.80 | 1.040 | 9.55 | 7.0 | 1.6 | 3.04 | 6.02 | -110 | 21.1 | 0 |
| stepup_m1long | ss_hot | 7.19 (miss) | 6.87 | 1.036 | 4.92 | 1.036 | 8.90 | 3.2 | 3.3 | 2.74 | 5.34 | -110 | 19.0 | 0 |
| stepup_m1long | ff_cold | 10.42 (miss) | 7.48 | 1.044 | 4.71 | 1.044 | 9.22 | 9.3 | 0.8 | 3.29 | 6.56 | -111 | 19.7 | 0 |
| stepup_q8 | tt | 14.17 | 7.27 | 1.040 | 3.32 | 1.040 | 9.22 | 0.32 | 1.4 | 3.02 | 5.95 | -112 | 21.5 | 0 |
| stepup_q8 | ss_hot | 12.18 | 6.36 | 1.036 | 3.48 | 1.036 | 8.27 | 0.39 | 0.2 | 2.66 | 5.25 | -111 | 18.8 | 0 |
| stepup_q8 | ff_cold | 15.10 | 7.51 | 1.044 | 3.19 | 1.044 | 8.88 | 0.48 | 3.2 | 3.26 | 6.49 | -111 | 19.6 | 0 |
| captap | tt | 12.30 | 7.22 | 1.040 | 2.36 | 1.040 | 9.22 | 0.88 | 0.2 | 3.01 | 5.89 | -107 | 21.4 | 0 |
| captap | ss_hot | 10.86 (miss) | 6.49 | 1.036 | 2.37 | 1.036 | 8.01 | 0.32 | 0.7 | 2.63 | 5.14 | -107 | 17.9 | 0 |
| captap | ff_cold | 12.56 | 7.26 | 1.044 | 2.80 | 1.044 | 8.79 | 1.54 | 0.8 | 3.34 | 6.45 | -109 | 19.1 | 0 |

The supply current, in mA: the drains' quiescent current before the replica's feed is scaled
(iq_unscaled_ma, the mirror's error), the current from vdd at the first level and at the OP1dB
drive, and the drains' average current at the OP1dB drive.

| candidate | corner | iq_unscaled_ma | idd_small_ma | idd_op1db_ma | itail_op1db_ma |
|---|---|---|---|---|---|
| raised, stepup, stepup_q8 | tt | 8.11 | 8.34 | 11.58 to 11.77 | 11.24 to 11.44 |
| raised, stepup, stepup_q8 | ss_hot | 8.03 | 8.31 | 11.43 to 11.44 | 11.13 |
| raised, stepup, stepup_q8 | ff_cold | 8.52 | 8.41 | 11.41 to 11.43 | 11.05 to 11.06 |
| selfbias | tt, ss_hot, ff_cold | 8.05, 8.02, 8.26 | 8.15, 8.14, 8.16 | 11.12, 10.17, 11.84 | 10.97, 10.03, 11.69 |
| stack3 | tt, ss_hot, ff_cold | 8.01, 8.00, 8.02 | 8.88, 8.76, 9.01 | 10.76, 9.95, 11.13 | 9.89, 9.19, 10.12 |
| stepup_m1long | tt, ss_hot, ff_cold | 11.98, 11.94, 12.23 | 8.34, 8.28, 8.47 | 13.13, 13.10, 12.30 | 12.82, 12.82, 11.96 |
| captap | tt, ss_hot, ff_cold | 8.03, 8.01, 8.10 | 8.48, 8.44, 8.52 | 11.85, 11.30, 11.52 | 11.37, 10.85, 11.00 |

The split of the swing, the largest voltage of each device up to 3 dB past the OP1dB drive, in V
(the pwr post script's own line; M2, M4 and M6 equal M1, M3 and M5 to 1 mV):

| candidate | tt | ss_hot | ff_cold |
|---|---|---|---|
| raised | M1 2.91, M3 3.03 | M1 2.57, M3 2.70 | M1 3.27, M3 3.32 |
| stepup | M1 2.95, M3 3.02 | M1 2.60, M3 2.66 | M1 3.26, M3 3.26 |
| selfbias | M1 2.68, M3 2.97 | M1 2.31, M3 2.47 | M1 3.07, M3 3.42 |
| stack3 | M1 1.61, M3 1.57, M5 2.29 | M1 1.39, M3 1.58, M5 2.06 | M1 1.82, M3 1.63, M5 2.57 |
| captap | M1 3.01, M3 2.91 | M1 2.63, M3 2.52 | M1 3.34, M3 3.16 |

What the runs show, beside the hand figures:

- Stress is met by every candidate. raised and stepup split the ff_cold peak within 0.05 V of even,
  as the hand check put them (3.17 and 3.33 V by hand, 3.27 and 3.32 V simulated for raised).
- OP1dB at ss_hot follows the trough: raised and stepup compress at +8.6 and +8.3 dBm, selfbias at
  +6.3 dBm and stack3 at +3.7 dBm, each within 0.7 dB of its hand figure.
- Gain binds every candidate without the step-up, by 2.4 dB (raised), 3.6 dB (selfbias) and 3.0 dB
  (stack3) at ss_hot. The hand formula ran 1.2 dB (raised) and 2.3 dB (selfbias) high.
- stepup gains 2.9 dB over raised at ss_hot, against 3.7 dB by hand, and meets every row at every
  corner. With Q = 8 the gain at ss_hot is 12.18 dB, 0.30 dB less.
- M1 at L = 0.6 um costs 5.3 dB at ss_hot in stepup_m1long, and its Cin changes by 9.3% at
  ff_cold. The replica, drawn at M1's finger but 60 fingers to one, reads 12 mA at the nominal feed.
- stack3 oscillates at ss_hot. The pwr post script's table of levels from a rerun of stack3 at
  ss_hot on commit af303c2, which adds the line's place and gives the same figures, puts the
  largest line at 0.75 f0, the 4-cycle window's
  nearest bin to it, on the single drains rather than on the differential output. It lies 32 dB
  below the first level's fundamental and 10 dB lower for each 10 dB of drive, so its own amplitude
  stays fixed: a common-mode oscillation. The sp bench's common-mode K (9.6) does not show it, so
  its loop closes inside the slice, which the port-to-port figures cannot see; we did not trace it
  further. spur_dbc is the figure that caught it.
- captap, on the sizes that its extracted netlist set, gains 1.3 dB over raised at ss_hot on its
  schematic and misses gain there by 1.1 dB; the input-network probe's captap_nocm, with Rb at
  10.4 kohm, had 12.63 dB. Its stress and OP1dB follow raised's, as the output side is raised's.

## 4. The replica's cascode

With the cascode gates raised, M1's drain sits 1.5 to 1.9 V above vss while a diode-connected
replica sits at its own VGS, about 0.9 V; the second review put the mirror's error at 14 to 24%.
The candidates' replica stacks M1's finger under M3's finger, whose gate is at vcas, so that the
finger's drain sits where M1's does. A source follower (2 um, with 39 kohm to vss) sets the gates'
bias from the top of that stack, where ibias holds the replica's current. At the nominal feed the
drains then carry 8.03 to 8.52 mA against 8.00 mA (iq_unscaled_ma), 0.4 to 6.5% high; the first
slice's plain replica read 8.41 mA at tt with vcas at 2.4 V. At ff_cold that follower left the
replica's cascode only 57 mV; the drawn captap gives it 5.22 kohm instead, for 8.03 to 8.10 mA at
the nominal feed (the sizing notes, section 9).

## 5. The choice: captap

stepup was the first choice: the only candidate of the first six that met every row at every corner
on its schematic. It is kept as a recorded attempt and is not drawn, because its spiral cannot be
signed off ("henbit-bias: architecture", section 1.2.2). The kit has no inductor model; its Magic
generator drew an inductor2 that fails the kit's DRC and merges the turns, so that the kit's LVS
deck reads one turn; and the spiral's metal alone gives Q = 8 to 11, where stepup keeps 0.18 dB of
gain at ss_hot at Q = 8.

captap takes its place. On its schematic it misses gain at ss_hot by 1.1 dB (section 3), but its
schematic understates the drawn slice: the single instance of 40 fingers there carries about ten
times the gate conductance of the forty single fingers that the extraction gives (the sizing notes,
section 14). Drawn and extracted, captap meets every row at every corner:

| corner | gain_db | k_min | mu_min | kcm_min | mucm_min | op1db_dbm | cin_change_pct | ampm_deg | vds_peak_v | vdb_peak_v | spur_dbc | drain_eff_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16.63 | 7.96 | 1.040 | 1.78 | 1.040 | 9.78 | 1.37 | 0.7 | 3.18 | 6.01 | -105 | 23.5 |
| ss_hot | 14.61 | 14.98 | 1.036 | 1.86 | 1.036 | 9.10 | 0.94 | 2.7 | 2.86 | 5.35 | -106 | 21.3 |
| ff_cold | 17.54 | 3.83 | 1.044 | 1.82 | 1.044 | 9.52 | 0.82 | 2.8 | 3.42 | 6.58 | -103 | 21.9 |

These come from the CI run of commit 464a1e3, ending 2026-12-20 at 12:27 (the sizing notes,
sections 11 and 12).

The narrowest margins are device stress at ff_cold, 3.42 V against 3.6 V, and gain at ss_hot,
14.61 dB, 2.6 dB above the window's floor. M1 stays at L = 0.45 um; its drain-source peak is held to 3.6 V by the row
device_stress like every other device's.

Each candidate counts as a recorded attempt at the rows op1db and device_stress, which captap's
extracted netlist now meets, so both left signoff/pending.
