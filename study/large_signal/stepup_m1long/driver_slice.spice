* driver_slice, candidate stepup_m1long: the candidate stepup with M1/M2 at L = 0.6 um, 600 um wide
.include drv_core.spice
.include ../raised/drv_io.spice
.include replica.spice
.include ../stepup/spiral_estimate.spice
.subckt driver_slice vdd vss inp inn outp outn rfp rfn ibias
Xlp inp g1 vss spiral_estimate
Xln inn g2 vss spiral_estimate
Xcore outp outn g1 g2 x1 x2 c1 c2 vss drv_core
Xio outp outn rfp rfn g1 g2 vb c1 c2 vcas vdd vss drv_io
Xrep ibias vb vcas vdd vss replica
.ends driver_slice
