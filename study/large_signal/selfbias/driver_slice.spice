* driver_slice, candidate selfbias: each cascode gate biased from its own drain, share about 0.5
.include ../../../cells/drv_core.spice
.include drv_io.spice
.include ../raised/replica.spice
.subckt driver_slice vdd vss inp inn outp outn rfp rfn ibias
Xcore outp outn inp inn x1 x2 c1 c2 vss drv_core
Xio outp outn rfp rfn inp inn vb c1 c2 vcas vdd vss drv_io
Xrep ibias vb vcas vdd vss replica
.ends driver_slice
