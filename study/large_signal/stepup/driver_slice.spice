* driver_slice, candidate stepup: the candidate raised with a series inductor from each input
* to its gate, which steps the source's 50 ohm up toward the gate's resistance
.include ../../../cells/drv_core.spice
.include ../raised/drv_io.spice
.include ../raised/replica.spice
.include spiral_estimate.spice
.subckt driver_slice vdd vss inp inn outp outn rfp rfn ibias
Xlp inp g1 vss spiral_estimate
Xln inn g2 vss spiral_estimate
Xcore outp outn g1 g2 x1 x2 c1 c2 vss drv_core
Xio outp outn rfp rfn g1 g2 vb c1 c2 vcas vdd vss drv_io
Xrep ibias vb vcas vdd vss replica
.ends driver_slice
