* spiral_estimate: the study's estimate of one input inductor, 3.5 nH with Q = 10 at 1.75 GHz
* The kit has no inductor model, so this is an estimate and not a kit model: a square spiral of
* 3.5 turns, 12 um wide with 2.1 um spaces and about 223 um across, on TopMetal1 and TopMetal2
* in parallel. The modified Wheeler formula gives 3.5 nH. The kit's sheet resistances (0.018 and
* 0.011 ohm/sq, from its KLayout extraction deck) and a 2 um skin depth give about 2.2 ohm, a Q
* of 17 for the metal alone; we take Q = 10 for the substrate and proximity losses that we
* cannot compute here. The oxide capacitance of the 29,000 um2 of metal is split over its ends.
.subckt spiral_estimate a b vss
L1 a m 3.5n
R1 m b 3.85
C1 a vss 55f
C2 b vss 55f
.ends spiral_estimate
