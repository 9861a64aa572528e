# The bias reference: design record

The reference `bias_ref` (cells/bias_ref.spice) feeds the replica's `ibias` node with the slice's full-scale current.
It is a beta multiplier on rppd whose current rises with temperature, plus a term on rppd that falls with it, summed, trimmed by four binary bits and mirrored out of a PMOS current source.
`henbit size bias` writes its netlist and sizes (section 11), and layout/bias_ref.tcl draws it above the slice (section 12). Its place in the slice is in "henbit-bias: architecture", section 1.4.
Devices are named here as in the netlist, without the leading X.

Every figure in sections 3 to 8 comes from a probe deck in benches/ run on 2026-12-20 on the design's first netlist, with MS at 26 units, unless a line says otherwise.
That netlist drew every device as fingers of 10 um and every trim unit as its own 1/10 um device. The present one keeps each device's width and length but draws fewer, wider fingers (section 4), and its own trim table is in section 11. The decks build the slice from its subcells with the reference's output driving the replica's `ibias` node through a 0 V source, and the bench's tanks.
The tail current is the sum through both drain tank inductors, as the sp bench takes it.
The nine points are the specification's three corners, each at -40, 27 and 125 C.

## 1. The circuit

| port | what |
|---|---|
| `vdd`, `vss` | supply and ground |
| `trim0` to `trim3` | trim bits, logic levels at vss or vdd, `trim3` the most significant |
| `iout` | the output, a PMOS current source from vdd into the replica's `ibias` node |

The reference has six parts.

| part | devices | what it does |
|---|---|---|
| core | MN1, MN2 (K = 8) with their cascodes MN1C, MN2C, MP1, MP2, Rs | a beta multiplier in weak to moderate inversion, whose current rises with temperature |
| complementary term | MH, MB, MA, MF, R2 | MA's source-gate voltage across R2, a current that falls with temperature |
| proportional term | MC | 5/4 of the core's current |
| sum and trim | MS, MT, MT0 to MT3, switches WT, WT0 to WT3 | the two terms add in the diode MS, and 28 units plus 1, 2, 4 and 8 switched units mirror the sum into the master |
| output mirror | MM (2 fingers), MO (20 fingers) | ratio 10 from the master to `iout` |
| start-up and zero state | SU1 to SU4, SD, ST, CP, CN, LP, LN | starts the core from zero, and keeps it at zero when the start-up device is missing |

In normal operation the core runs at about 2.3 uA, the sum at 7.2 uA, the master at 10 uA and the output at 100 uA.
At code c the master carries the sum times (28 + c)/26, so the output rises linearly with the code.
The complementary stage takes its supply through MH, whose gate is the core's PMOS gate line, so the whole reference carries nothing while the core is off.

### Start-up

The start-up circuit is DC-coupled ("henbit-bias: architecture", section 1.4, and "Design review of the plan", second review, R2-4).
A stack of four long PMOS devices pulls the node `sense` towards vdd, and SD, a copy of MN1 at twice its width, pulls it down once the core runs.
While the core carries no current, `sense` sits near vdd and ST passes current from the PMOS gate line into the NMOS cascode line, which turns both mirrors on.
Once the core runs, `sense` falls to 5 to 11 mV and ST's gate sits more than a volt below its source, so it is off.
It conducts whenever the core's current is zero, whatever the ramp.

A beta multiplier's loop gain at zero current is K, so its zero state is not stable by itself.
In the sizing runs, before CP, CN, LP and LN were added, off-state leakage at 125 C and the kick of the 1 us ramp started the core within 8 to 62 us with no start-up device at all. The fault startup_removed would then have passed at those points.
We hold the zero state in two ways. CP (2.4 pF) ties the PMOS gate line to vdd and CN ties the NMOS cascode line to vss, so a ramp leaves little gate drive behind. LP and LN, two wide devices held off, out-leak MN2 and MP1, so leakage alone pulls the gate lines back to their rails.

## 2. Why this circuit

A bare beta multiplier spreads too far ("Design review of the plan", DR-4).
In weak inversion its current is UT ln K / Rs, which goes with T/R.
From ss at -40 C (rppd at 286 ohm per square) to ff at 125 C (234 ohm per square) that is 398/233 times 286/234, or 2.09.
The core alone spans 1.73 to 3.36 uA over the nine points (1.94 times), with no margin below the 2x target.
We cut the spread with a complementary-TC term on rppd rather than by deeper weak inversion, which cannot go below the T/R spread.
MA's source-gate voltage falls about 1.1 mV/K, so VSG/R2 falls with temperature while the core's current rises.
Both terms are currents through rppd, so both move with R alike. The slow corner's higher threshold raises VSG where its higher sheet resistance lowers the current, so the two partly cancel.
The sum spans 6.76 to 7.75 uA (1.15 times), and the tail at code 8 spans 7.565 to 8.864 mA (1.17 times).

The trim is linear, by units, because units keep each step a ratio of device counts that layout can match.
A trim of R in the core would move the two terms apart and change the temperature balance with the code.
It sits before the output mirror so that the output stays one plain ratio, which a common centroid can match and which the fault mirror_half_width can halve.

## 3. Hand calculation

The rppd unit is 0.5 um by 20 um. At 260 ohm per square with its two heads it is 10.3 kohm at tt, 27 C (9.28 at bcs, 11.31 at wcs).
Rs is three units, 30.9 kohm, and R2 fifteen units, 154 kohm.

| quantity | by hand | op (benches/probe_bias_op.sp, tt, 27 C, code 8) |
|---|---|---|
| voltage across Rs | UT ln 8 = 25.85 mV x 2.079 = 53.8 mV in weak inversion | 72.4 mV |
| core current | 53.8 mV / 30.9 kohm = 1.74 uA | 2.34 uA |
| complementary term | VSG(MA) / R2 = 0.662 V / 154 kohm = 4.29 uA | 4.29 uA |
| proportional term | 5/4 x 2.34 uA = 2.93 uA | 2.94 uA |
| sum | 7.23 uA | 7.23 uA |
| master | 7.23 uA x 36/26 = 10.0 uA | 10.14 uA |
| output | 10 x 10.0 uA = 100 uA | 101.8 uA |

MN1 sits 27 to 44 mV above its threshold (op probe), in moderate inversion, where the gate-source difference of a 1:8 pair is larger than UT ln K. That is why the core runs 35% above the weak-inversion figure.
The master runs 1.3% above the hand figure because the trim units' drains sit at about 2 V under their switches and the diode MS at 0.84 V.

The temperature balance, at tt from -40 to 125 C, from the op probe:

| term | -40 C | 27 C | 125 C |
|---|---|---|---|
| proportional (uA) | 2.421 | 2.941 | 3.736 |
| complementary (uA) | 4.758 | 4.289 | 3.464 |
| VSG of MA (V) | 0.7285 | 0.6624 | 0.5451 |
| sum (uA) | 7.178 | 7.230 | 7.200 |

By hand, the two slopes cancel when R2 = (change of VSG) / (change of the proportional term) = 0.1834 V / 1.315 uA = 139 kohm, 13.5 units.
The sizing runs tried 14, 15 and 16 units. 15 came closest to equal sums at -40 and 125 C, since rppd's own +170 ppm/K and the bias of MA also move.

The trim's steps follow from the unit counts. From code c to c + 1 the current grows by 1/(28 + c), from 3.57% at code 0 to 2.38% at code 14.
The span from code 0 to 15 is 43/28 = 1.54, that is 0.778 to 1.194 of code 8.

## 4. Sizes and the rule that sets each

Every transistor is written as `ng=1 m=N`, and every rppd is one 0.5 um by 20 um unit with b=0.
Each finger becomes its own device in the extraction, and with fingers of 10 um the reference held 364 of the extracted slice's 564 devices, which made every simulation of the slice three to four times slower (section 14).
We therefore draw each device in as few fingers as its layout allows, 40 um wide in the core and 30 um in the output mirror, with the same total width and length as the first netlist.
Each trim group is one device whose width is its count of units, except MS and the base group MT, which stand in four equal segments each (section 12). The unit is 4/40 um, at the first netlist's W/L of 0.1, because a narrow device carries less current per width. With 1/10 um units as single devices, bit 3's step came out 1.42 times the sum of bits 0 to 2, and at 4/40 um 1.17 times (`henbit size bias` runs of 2026-12-21).

| device | size | rule |
|---|---|---|
| MN1 | 1 x 40/4 um | about 0.23 uA per square at the core current, weak to moderate inversion. L = 4 um, because in the sizing runs the core's current moved 8.3 %/V with vdd at L = 1 um, 2.3 %/V at 4 um and 0.35 %/V with the cascodes |
| MN2 | 8 x 40/4 um | K = 8 times MN1. ln K puts about 70 mV across Rs, far above the pair's offset |
| MN1C, MN2C | 1 and 8 x 40/1 um | stacked diode cascodes, so MN2's drain sits where MN1's does. The NMOS stack (1.07 to 1.54 V) and the PMOS diode (0.66 to 0.87 V) fit under 3.035 V |
| MP1, MP2 | 1 x 40/5 um each | 1:1, long for their output resistance |
| Rs | 3 units, 30.9 kohm | the core current from the voltage across Rs at the op, 72 mV |
| MB | 1 x 40/4 um | MN1's copy, so MA is biased at the core current |
| MA | 1 x 40/1 um | weak inversion, so VSG has the steepest fall with temperature |
| R2 | 15 units, 154 kohm | equal sums at -40 and 125 C at tt (section 3) |
| MF | 1 x 10/1 um | the follower that holds VSG(MA) across R2. Its own VSG does not enter the current |
| MH | 1 x 40/1 um | passes the 6.3 to 6.8 uA of the complementary stage with 31 to 35 mV of drop (op probe) |
| MC | 1 x 50/5 um | 5/4 of the core current, with R2 the temperature balance |
| MS | 26 units, four 26/40 um segments | sets full scale, 100 uA at code 8 at tt, 27 C (section 11) |
| MT, MT0 to MT3 | 28, 1, 2, 4, 8 units, MT in four 28/40 um segments, each bit's group one device | worst step 1/28 = 3.6% against the 5% aim, span 1.54 against the 1.17 spread and the mismatch. W/L 0.1 keeps the units out of weak inversion for matching, L = 40 um for their output resistance |
| WT, WT0 to WT3 | a 4/0.6 um switch per unit, one for each segment of MT and one for each bit's group | each group sees the same drain, the base group's switch held on. L = 0.6 um, where the kit rates the gate ("henbit-bias: architecture", section 1.2.1) |
| MM | 2 x 30/1 um | master at a tenth of the output, to keep the reference's own supply near 25 uA |
| MO | 20 x 30/1 um | headroom first. Its 600 um carry 100 uA, the density of a W/L of 19 at the DAC unit's 3.23 uA ("Design review of the plan", review of the DAC, D-4). L = 1 um |
| CP, CN | 40 x 40 um cap_cmim, 2.4 pF | keep the gate lines at their rails during a 1 us ramp without the start-up device |
| LP, LN | 4 x 80/1 um each, held off | off-state current above MN2's (8 x 40/4 um) and MP1's at 125 C |
| SU1 to SU4 | 0.3/10 um each, in series | a pull-up of 0.47 to 1.15 uA (op probe) |
| SD | 2 x 40/4 um | twice MN1, pulls `sense` low against the pull-up at every point |
| ST | 0.3/2 um | the start-up device |

## 5. Trim table at nine points

benches/probe_bias_trim.sp, one dc sweep over the codes at each point. Each cell gives the tail current in mA and the step from the code below in %.
The decode of the 16 codes from one swept source was right at every code and point (decode_errors 0). With bit 0 wired to bit 1's expression the same deck counts 8 errors a point.

| code | tt, -40 C | tt, 27 C | tt, 125 C | ss_hot, -40 C | ss_hot, 27 C | ss_hot, 125 C | ff_cold, -40 C | ff_cold, 27 C | ff_cold, 125 C |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 6.337 | 6.370 | 6.337 | 5.928 | 5.947 | 5.897 | 6.900 | 6.926 | 6.903 |
| 1 | 6.562 / 3.54 | 6.596 / 3.54 | 6.562 / 3.54 | 6.138 / 3.55 | 6.158 / 3.55 | 6.106 / 3.54 | 7.139 / 3.46 | 7.168 / 3.49 | 7.145 / 3.51 |
| 2 | 6.786 / 3.42 | 6.822 / 3.42 | 6.786 / 3.42 | 6.348 / 3.43 | 6.369 / 3.42 | 6.314 / 3.42 | 7.378 / 3.35 | 7.410 / 3.38 | 7.387 / 3.39 |
| 3 | 7.011 / 3.31 | 7.047 / 3.31 | 7.010 / 3.30 | 6.559 / 3.31 | 6.580 / 3.31 | 6.523 / 3.31 | 7.617 / 3.24 | 7.652 / 3.27 | 7.629 / 3.28 |
| 4 | 7.235 / 3.20 | 7.273 / 3.20 | 7.235 / 3.20 | 6.769 / 3.21 | 6.791 / 3.20 | 6.732 / 3.20 | 7.856 / 3.14 | 7.895 / 3.16 | 7.871 / 3.17 |
| 5 | 7.459 / 3.10 | 7.498 / 3.10 | 7.459 / 3.10 | 6.979 / 3.11 | 7.002 / 3.10 | 6.940 / 3.10 | 8.096 / 3.05 | 8.137 / 3.07 | 8.113 / 3.08 |
| 6 | 7.683 / 3.01 | 7.724 / 3.01 | 7.683 / 3.00 | 7.189 / 3.01 | 7.212 / 3.01 | 7.149 / 3.00 | 8.335 / 2.96 | 8.379 / 2.98 | 8.355 / 2.98 |
| 7 | 7.908 / 2.92 | 7.949 / 2.92 | 7.907 / 2.92 | 7.399 / 2.92 | 7.423 / 2.92 | 7.357 / 2.92 | 8.575 / 2.87 | 8.621 / 2.89 | 8.597 / 2.90 |
| 8 | 8.132 / 2.83 | 8.174 / 2.83 | 8.131 / 2.83 | 7.609 / 2.84 | 7.634 / 2.84 | 7.565 / 2.83 | 8.814 / 2.79 | 8.864 / 2.81 | 8.839 / 2.82 |
| 9 | 8.356 / 2.76 | 8.400 / 2.76 | 8.355 / 2.75 | 7.819 / 2.76 | 7.844 / 2.76 | 7.774 / 2.75 | 9.054 / 2.72 | 9.106 / 2.73 | 9.081 / 2.74 |
| 10 | 8.580 / 2.68 | 8.625 / 2.68 | 8.579 / 2.68 | 8.029 / 2.69 | 8.055 / 2.68 | 7.982 / 2.68 | 9.294 / 2.65 | 9.348 / 2.66 | 9.324 / 2.67 |
| 11 | 8.804 / 2.61 | 8.850 / 2.61 | 8.802 / 2.61 | 8.239 / 2.61 | 8.265 / 2.61 | 8.190 / 2.61 | 9.534 / 2.58 | 9.591 / 2.59 | 9.566 / 2.60 |
| 12 | 9.028 / 2.54 | 9.075 / 2.54 | 9.026 / 2.54 | 8.449 / 2.55 | 8.476 / 2.55 | 8.398 / 2.54 | 9.773 / 2.52 | 9.833 / 2.53 | 9.808 / 2.53 |
| 13 | 9.252 / 2.48 | 9.300 / 2.48 | 9.250 / 2.48 | 8.659 / 2.48 | 8.686 / 2.48 | 8.606 / 2.48 | 10.013 / 2.45 | 10.075 / 2.46 | 10.050 / 2.47 |
| 14 | 9.476 / 2.42 | 9.525 / 2.42 | 9.474 / 2.42 | 8.869 / 2.42 | 8.896 / 2.42 | 8.813 / 2.41 | 10.253 / 2.40 | 10.318 / 2.41 | 10.292 / 2.41 |
| 15 | 9.699 / 2.36 | 9.750 / 2.36 | 9.697 / 2.36 | 9.078 / 2.37 | 9.106 / 2.36 | 9.021 / 2.36 | 10.493 / 2.34 | 10.560 / 2.35 | 10.534 / 2.35 |

The same run, point by point. The code found is the one nearest 8 mA.

| | tt, -40 C | tt, 27 C | tt, 125 C | ss_hot, -40 C | ss_hot, 27 C | ss_hot, 125 C | ff_cold, -40 C | ff_cold, 27 C | ff_cold, 125 C |
|---|---|---|---|---|---|---|---|---|---|
| output at code 8 (uA) | 101.3 | 101.8 | 101.4 | 94.9 | 95.3 | 94.4 | 109.0 | 110.0 | 109.9 |
| code found | 7 | 7 | 7 | 10 | 10 | 10 | 5 | 4 | 5 |
| tail at that code (mA) | 7.908 | 7.949 | 7.907 | 8.029 | 8.055 | 7.982 | 8.096 | 7.895 | 8.113 |
| reference's own supply at code 8 (uA) | 24.1 | 25.3 | 26.9 | 22.3 | 23.4 | 24.8 | 26.3 | 27.6 | 29.5 |

Every point trims to within 1.4% of 8 mA, inside the 3% that we keep for the reference.
The worst step is 3.55% and every step is positive.
Holding the code found at one temperature while the die goes to the other two (the stretch row itail_drift) gives 7.907 to 7.949 mA at tt, 7.982 to 8.055 mA at ss_hot and 7.856 to 8.137 mA at ff_cold.

### The fault mirror_half_width

We ran the same deck on two copies of the cell, each with one device of the output mirror at half its fingers.

| copy | tail current over all codes and points (mA) |
|---|---|
| MO at 30 fingers | 2.960 to 5.345 |
| MM at 3 fingers | 11.71 to 20.96 |

Either copy leaves every point outside 7.6 to 8.4 mA at every code, because the span of 1.54 cannot make up a factor of 2.

## 6. Start-up

benches/probe_bias_startup.sp, code 8. VDD ramps from 0 V and every node starts at 0 V, with the ramp's end plus 100 us simulated.
The time is from VDD reaching 90% until the tail current enters and stays within 2% of its op value at the same point. Entering the band before VDD reaches 90% counts as 0 us.

| point | op tail (mA) | 1 us ramp (us) | peak after 90% (mA) | 10 ms ramp (us) |
|---|---|---|---|---|
| tt, -40 C | 8.132 | 1.69 | 16.2 | 0 |
| tt, 27 C | 8.174 | 1.71 | 14.1 | 0 |
| tt, 125 C | 8.131 | 1.18 | 10.4 | 0 |
| ss_hot, -40 C | 7.609 | 1.71 | 12.1 | 0 |
| ss_hot, 27 C | 7.634 | 1.64 | 11.5 | 0 |
| ss_hot, 125 C | 7.565 | 0.91 | 9.3 | 1.03 |
| ff_cold, -40 C | 8.814 | 1.47 | 17.9 | 0 |
| ff_cold, 27 C | 8.864 | 1.50 | 15.4 | 0 |
| ff_cold, 125 C | 8.839 | 1.11 | 11.0 | 0 |

With the 10 ms ramp the reference follows the supply and is inside the band 270 to 850 us before VDD reaches 90%, except at ss_hot, 125 C.
After the 1 us ramp the tail overshoots to as much as twice its op value before it settles.
In operation ST carries at most 1.3e-16 nA (ff_cold, 125 C), and LN and LP at most 3.5 and 6.3 nA there, 0.1% and 0.2% of the core's 3.36 uA.

The copy with ST taken out, the tail current at the end of each run:

| point | 1 us ramp (uA) | 10 ms ramp (uA) |
|---|---|---|
| tt, -40 C | 0.019 | 0.011 |
| tt, 27 C | 0.19 | 0.076 |
| tt, 125 C | 10.0 | 3.0 |
| ss_hot, -40 C | 0.015 | 0.006 |
| ss_hot, 27 C | 0.042 | 0.042 |
| ss_hot, 125 C | 3.3 | 1.4 |
| ff_cold, -40 C | 0.033 | 0.055 |
| ff_cold, 27 C | 0.65 | 0.35 |
| ff_cold, 125 C | 24.0 | 7.2 |

It stays below 0.3% of the op current at every point with both ramps, so it never settles.
At ff_cold, 125 C with the 1 us ramp, a run that printed the current every 10 to 20 us (not kept) read 50 uA at 2 us and 24 uA at 100 us, with both gate lines drifting back towards their rails.
In this copy the op at tt, 125 C found the reference at zero current. The deck then prints no settled value, since a settled value taken from that op would pass a reference that never starts.

## 7. Supply rejection and the output's headroom

benches/probe_bias_psr.sp finds the code nearest 8 mA, then takes an op at vdd, vdd - 0.1 V and vdd + 0.1 V.
The change is per volt, from vdd - 0.1 V to vdd + 0.1 V, over the current at vdd.

| point | output (%/V) | tail (%/V) |
|---|---|---|
| tt, -40 C | 2.70 | 3.35 |
| tt, 27 C | 2.54 | 3.09 |
| tt, 125 C | 2.41 | 2.88 |
| ss_hot, -40 C | 3.04 | 3.43 |
| ss_hot, 27 C | 2.97 | 3.32 |
| ss_hot, 125 C | 3.12 | 3.42 |
| ff_cold, -40 C | 2.70 | 8.02 |
| ff_cold, 27 C | 2.54 | 6.03 |
| ff_cold, 125 C | 2.47 | 4.51 |

The tail moves more than the output at ff_cold because the replica itself does there. Fed from an ideal 100 uA, the slice alone gave 5.4 %/V at ff, -40 C and 0.56 %/V at tt, 27 C (a probe that was not kept).
MO's source-drain voltage follows vdd one for one. In a sizing run at tt, 27 C with the output into a fixed node, against one into a node that followed vdd, its channel-length modulation made up about 1.5 %/V of 2.5 %/V.

The headroom at ss_hot, 125 C, code 10:

| quantity | value | deck |
|---|---|---|
| MO's source-drain voltage at vdd - 0.1 V | 0.414 V | benches/probe_bias_psr.sp |
| PSP's saturation voltage of MO there | 0.164 V | benches/probe_bias_psr.sp |
| knee, within 2% of the current at the node's 0.515 V | 0.192 V | benches/probe_bias_knee.sp |
| knee, within 1% | 0.255 V | benches/probe_bias_knee.sp |

MO keeps 0.22 V above its 2% knee at vdd - 0.1 V, against the 50 mV asked for.

## 8. Mismatch

benches/probe_bias_mc.sp, 40 samples from seed 7 with the kit's mismatch sections, every device of the slice and the reference drawing its own sample. At ss_hot and ff_cold we swapped in those corners' mismatch sections and set the temperature to the corner's own.

| corner | output at code 8, mean (uA) | its sigma (%) | tail at code 8, sigma (%) | codes found | trimmed tail (mA) |
|---|---|---|---|---|---|
| tt, 27 C | 101.9 | 1.35 | 3.42 | 5 to 11 | 7.897 to 8.114 |
| ss_hot, 125 C | 94.5 | 1.18 | 2.53 | 9 to 13 | 7.896 to 8.098 |
| ff_cold, -40 C | 109.1 | 1.53 | 4.28 | 2 to 9 | 7.869 to 8.121 |

The tail spreads more than the output because the replica is one finger against M1's forty.
All 120 samples trim to within 1.7% of 8 mA, and the codes found stay two codes inside each end.

## 9. What we did not check

- The AC stability of the core and of MA's loop. Only the start-up transients show that both settle.
- Noise, and the reference's response to a supply step or a brown-out after start-up.
- Ramps other than 1 us and 10 ms, start-up at codes other than 8, and start-up with mismatch.
- The zero state beyond 100 us after the ramp.
- The gate ratings of SU1 to SU4 and ST, whose gates see up to the whole supply, 3.465 V at ff_cold.
- The 5-bit DAC that will sit between the reference and the replica. Here the reference feeds the replica directly.
- Area. CP and CN take 3,200 um2 and LP and LN 640 um2.

## 10. Running the probes

Run each deck from the project's root as make probes runs its own, with the corner's model lines in place of the tt ones and its vdd as a last `.param`. Each deck steps through -40, 27 and 125 C itself. For ss_hot, for example:

```
sed -e 's/ mos_tt$/ mos_ss/; s/ res_typ$/ res_wcs/; s/ cap_typ$/ cap_wcs/' \
    -e 's/^\.end$/.param vdd=3.135\n.end/' benches/probe_bias_trim.sp > build/probes/probe_bias_trim.sp
SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b build/probes/probe_bias_trim.sp
```

| deck | prints |
|---|---|
| benches/probe_bias_trim.sp | the tail at every code and its step, the code nearest 8 mA, the drift, the decode check |
| benches/probe_bias_psr.sp | supply sensitivity of the output and the tail, MO's headroom |
| benches/probe_bias_startup.sp | time to settle, peak, end current and leftover currents, with `.param ramp=1e-6` or `ramp=10e-3` |
| benches/probe_bias_op.sp | the currents and voltages of section 3 |
| benches/probe_bias_knee.sp | MO's knee at the point that `.param code` and `vnode` give |
| benches/probe_bias_mc.sp | 40 mismatch samples at tt from `.param samples` and `seed` |

The copies for the faults were made with `sed '/^XST /d'`, `sed 's/^\(XMO .*\) m=60$/\1 m=30/'` and `sed 's/^\(XMM .*\) m=6$/\1 m=3/'` on cells/bias_ref.spice.

## 11. The sizing tool

`henbit size bias -spec spec/bias.tcl -o build/bias` now writes cells/bias_sizes.tcl and cells/bias_ref.spice (committed, held equal to a fresh run by signoff's rebuilt check).
It keeps the design's choices of section 4 and sets three counts itself: the trim's base for a worst step of 3.6% (28), R2 for equal tail currents at -40 and 125 C at tt, code 8 (15 units), and MS for 8 mA at code 8 at tt, 27 C (26 units, 8.090 mA).
It then splits MS and the base group into the fewest equal segments no wider than 32 um, four each, and writes each segment of MT with its own switch and its own node unit_1 to unit_4.
Its table of 2026-12-24 spans 7.498 to 8.760 mA at code 8 and finds a code within 1.2% of 8 mA at every point. The steps run from 2.18% to 3.52%, every one positive.
With MS and MT one device each, `henbit size bias` at commit 84d2da7, run the same day on the same driver sizes, gave 8.067 mA at code 8 at tt, 27 C, so the narrower segments carry 0.3% more.
The netlist also carries the layout's dummies (section 12), so that LVS compares what is drawn.

## 12. The layout

layout/bias_ref.tcl draws the reference from cells/bias_sizes.tcl above the slice's Cb row, across the slice's whole width, from y = 61.5 to 418.5 um.
driver_slice.tcl reads that file into its own namespace, bias::, apart from the slice's sizes.
From the bottom: one nwell ring on vdd around all the pmos, one substrate ring on vss around all the nmos, then CP, CN (40 x 40 um each) and the 18 rppd units in a row beside CN.

| group | arrangement |
|---|---|
| pmos, first row | MP1, MP2, MC, the output mirror on the axis, MH, MA, MF, each device 2.4 um from the next |
| MM and MO | one diffusion of 24 fingers of 30/1 um, two fingers to a drain, MM's drain pair in the middle, a dummy finger at each end: `D OOOOOMOOOOO D`; gate contacts on top only |
| pmos, then | LP turned along its row (80 um long, 4 fingers), then the start-up stack SU at the left |
| nmos, core row | MN2 (4 fingers), MN1, MN2 (4 fingers), MB, SD, MN1C, MN2C, ST: MN2's halves either side of MN1 |
| nmos, then | LN turned along its row, then the trim block |
| trim block | each group or segment one device with its switch beside it in one diffusion, in rows of two from the bottom: dummy and MT0, MT2 and MT3, four rows of a segment of MT and one of MS, MT1 and dummy; the right column the left one's mirror image, the switches facing each other across the master line on the axis; a substrate tie along every gap between rows. The block is 89 um wide and 179 um high |

Pins leave each row on Metal2 to a Metal3 track per net in the channel beside it, and a net in more than one channel has one Metal4 column; the first row of a ring takes the ring's net straight down onto the ring, and the last one up.
LP's and LN's sources and gates go out to their ring's right side, and the trim groups' sources to the substrate ring's sides.
In the trim block the facing gate pads of the unit devices are joined on Metal2 in each column, the two columns on Metal3 below MT and MS, and MS's drain onto its own gate pad: that is sum, whose column goes down to MC and MF. The master line comes down on its column onto the mirror's master bus; iout leaves the mirror down the axis on Metal3 onto the replica's ibias plate.
WT's gate goes to vdd's column on Metal3; trim0 to trim3 are the lower gate pads of WT0 to WT3.

The first pmos row has an nwell tie in every gap between its devices, down to the ring: with fingers of 40 to 50 um its middle is otherwise more than LU.a's 20 um from the ring.
The core's row has a substrate tie in every gap in the same way, for LU.b's 20 um to a substrate tie.
In the trim block the channels are 40 um long, so no tie at their ends can reach their middles. No device of the block is wider than 32 um, and a substrate tie runs along every gap between its rows, from the ring's sides to 0.6 um off the axis, where the master line passes on Metal1. LN, between the core's row and the block, is reached by the ties of the core's row and by the tie above the block's first row.
The kit's DRC deck flags only N+ that no tie reaches at all, so layout/latchup.py measures both rules on every part of the active area (the README, section "The latch-up check").
The drawing needs even counts for MM and MO with MM's drains in the middle, an even count for MN2, and a switch as wide as its unit; a size that breaks one stops the layout build with one line, and so does a row wider than the slice.

`signoff run signoff/driver.toml --only drc,lvs,pex` on 2026-12-24 passes drc, lvs (88 devices and 15 ports) and pex on the whole slice, from cells of the sizes of section 4.
The slice's bounding box is 46,355 um2 (103.9 x 446.2 um in the GDS) against 29,723 um2 without the reference, most of it the trim block.
The extracted slice holds 290 devices (106 of them the reference's), 3126 resistors, 1038 capacitors and 3253 fF of wiring capacitance, against 564, 5175, 1153 and 2304 fF with fingers of 10 um. 1.17 pF of the wiring capacitance lies from sum to vss: the kit's Magic extraction gives all poly, gates too, 87 aF/um2 to the substrate, and the trim groups' gates on sum are 11,040 um2.

## 13. The replica's loop settles slowly behind the reference

With the reference in place of the bench's ideal source, the bias line settles more slowly after a drive step. The runs of this section used the first netlist, whose output mirror has the present one's widths and lengths.
One level of the pwr bench at 0 dBm held for 120 cycles on the schematic gives the centre tap inc a time constant of 12.0 cycles at tt and ss_hot and 10.6 at ff_cold, against 2.4 at tt with the ideal source.
Five time constants then exceed the pwr bench's 30 settle cycles, though the figures read after 30 and after 120 cycles still agree within 0.05 dB and 0.5 degree.

The ibias node carries the output mirror's drain, and the mirror's gate line, the master, moves with it.
In the same run the ibias node steps by 23 mV and is still 4.4 mV off its final value after 30 cycles, and the master by 1.2 mV, 0.13 mV off after 30 cycles, with a time constant of 15 cycles; 1.2 mV on the master moves the output by about 3.5%.
The slice of commit c1b708a, fed from the bench's ideal source, reads 2.4 cycles on inc; with 2 pF added from ibias to vdd it reads 24, and with 500 fF it is still moving in its last quarter, so capacitance on that node alone slows the loop.

The attempts, each the time constant of inc and the master in cycles from the same run (scratch decks of 2026-12-20, not kept):

| change to the reference | tt | ss_hot | ff_cold |
|---|---|---|---|
| none | 12.0, 15.4 | 12.0, 17.0 | 10.6, 14.0 |
| 30 um cap_cmim from the master to vdd | 11.8, 16.4 | | |
| MM and MO at 5 um by 0.5 um, same W/L | 4.8, 6.8 | 8.8, 9.4 | 4.2, 4.4 |
| that, with the master at three times its current | 9.8, 10.0 | 12.8, 13.2 | 6.8, 8.2 |
| that, with the master at twice its current | 8.4, 8.6 | 11.2, 11.2 | 7.0, 7.0 |
| 8 squares of rppd in series with MO's drain | 12.2, 16.2 | 13.4, 17.6 | 11.2, 15.2 |
| MM and MO at 5 um by 0.5 um with 4 squares in series | 5.6, 6.0 | 7.0, 7.2 | 5.2, 5.8 |
| MO at 40 and MM at 4 fingers of 5 um by 0.5 um | | 8.0, 8.4 | |
| MO and MM at 4 um by 0.4 um | | 9.4, 9.6 | |

None holds ss_hot within the six cycles that 30 settle cycles allow, and the shorter devices cost the mirror's matching and output resistance.
The loop that finding D-1 asks for, which drives the bias line, changes this loop with the DAC; its settling is to be designed with it.
Until then the tests of the settle count at five time constants are listed misses, and the tests that the figures agree after 30 and 120 cycles stand.

## 14. On the extracted slice

With fingers of 10 um and 1/10 um trim units, the extracted slice held 564 devices, 5175 resistors and 1153 capacitors, against about 200 devices and 2114 resistors without the reference.
Every simulation slowed with it (an sp run 70 to 160 s against about 20 s, two levels of the pwr deck 444 s against 130 s), and signoff stopped every pwr run at its 30 minutes.
Smaller references with fewer devices of other sizes failed on the schematic (with MN1 at one finger the op at tt, -40 C found a second operating point 13% below the trim search's, and with two fingers the start-up failed at ss_hot, -40 C), so we kept the sizes and drew fewer, wider fingers (section 4).

The present extraction holds 290 devices, 3126 resistors and 1038 capacitors (section 12). The timings below were taken on the extraction of commit 46a6732, with 281 devices, 2875 resistors and 984 capacitors.
Each bench on it at tt, 27 C, one core each with five other runs beside it on 2026-12-21:

| bench | default solver | KLU |
|---|---|---|
| sp | 65 s | 23 s, the same touchstone files to their last digit |
| trim | 32 s | 15 s, the same currents within 2 nA |
| startup, both ramps | 150 to 165 s a point | 29 to 47 s a point, the same times within 0.03 us |
| pwr, two levels | 179 s (4390 time points, 11271 iterations) | stopped at 15 ps on a too small time step |

The pwr deck's two levels took 88 s on the slice of commit d891635 with the same count of time points, so each iteration costs 1.7 times as much.
trim, psr and startup now run with KLU. The sp bench keeps the default solver: with KLU, the operating point of every sp analysis fell back on ngspice's transient op in signoff's runs, and at tt, -40 C it landed on another current. The pwr deck keeps the default solver and takes at most 32 steps a cycle instead of 64, with its post script reading each peak between time points. A whole pwr run then took 700 to 760 s a corner against 1250 to 1330 s at 64 steps. Its figures moved by at most 0.02 dB of gain and OP1dB, 0.11 degree of AM-PM, 0.9 dB of spectral line and 11 mV of stress peak, low, once the post script took each phasor through a cubic spline of the time points.

On the schematic, the slow ramp stopped with "Timestep too small" on ngate at 6.14 ms, ss_hot, -40 C, where the core turns on regeneratively. A tenfold tighter reltol for that ramp alone carries it through at all nine points, and so do the trapezoidal rule, a smaller time step and a lower shunt; gear with maxord 2 did not.
On the extracted slice that ramp runs at a reltol of 1e-5, a hundredfold tighter. Magic numbers the extracted nodes differently from one extraction to the next, and the solver's path differs with them.
At 1e-4, six extractions of the present slice on 2026-12-24 stopped on a too small time step at one of the driver's x2 nodes at 5 of their 54 corner-temperature points, at 2 to 6 ms into the ramp. Six extractions of the slice of commit 84d2da7, without the trim block's ties, stopped at none.
At 1e-5, eleven distinct extractions of the present slice and the same six of 84d2da7 ran every point through, with the same start-up times and no longer a run.
The fast ramp keeps gear at the default reltol and a step of at most 50 ns; the time of entry into the band is interpolated between samples.
