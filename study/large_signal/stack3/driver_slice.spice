* driver_slice, candidate stack3: three devices a side, M1 under M3 under M5
.include drv_core.spice
.include drv_io.spice
.include replica.spice
.subckt driver_slice vdd vss inp inn outp outn rfp rfn ibias
Xcore outp outn inp inn x1 x2 c1 c2 y1 y2 e1 e2 vss drv_core
Xio outp outn rfp rfn inp inn vb c1 c2 e1 e2 vcas vcas5 vdd vss drv_io
Xrep ibias vb vcas vcas5 vdd vss replica
.ends driver_slice
