* driver_slice, candidate raised: cascode gates at 0.93 VDD with a share of about 0.36
.include ../../../cells/drv_core.spice
.include drv_io.spice
.include replica.spice
.subckt driver_slice vdd vss inp inn outp outn rfp rfn ibias
Xcore outp outn inp inn x1 x2 c1 c2 vss drv_core
Xio outp outn rfp rfn inp inn vb c1 c2 vcas vdd vss drv_io
Xrep ibias vb vcas vdd vss replica
.ends driver_slice
