* driver_slice, candidate stepup_q8: the candidate stepup with a lossier inductor, Q = 8
.include ../../../cells/drv_core.spice
.include ../raised/drv_io.spice
.include ../raised/replica.spice
.include spiral_q8.spice
.subckt driver_slice vdd vss inp inn outp outn rfp rfn ibias
Xlp inp g1 vss spiral_q8
Xln inn g2 vss spiral_q8
Xcore outp outn g1 g2 x1 x2 c1 c2 vss drv_core
Xio outp outn rfp rfn g1 g2 vb c1 c2 vcas vdd vss drv_io
Xrep ibias vb vcas vdd vss replica
.ends driver_slice
