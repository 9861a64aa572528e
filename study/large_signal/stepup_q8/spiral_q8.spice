* spiral_q8: the inductor of the candidate stepup taken at Q = 8 instead of 10, to show what
* the gain owes to the estimate of its loss
.subckt spiral_q8 a b vss
L1 a m 3.5n
R1 m b 4.81
C1 a vss 55f
C2 b vss 55f
.ends spiral_q8
