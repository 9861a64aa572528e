* driver_slice, candidate captap: raised with a tapped-capacitor input, the source through Cs to
* each gate and the gate tank centre-tapped to inc; the drawn slice's own cells
.include ../../../cells/drv_core.spice
.include ../../../cells/drv_io.spice
.include ../../../cells/replica.spice
.subckt driver_slice vdd vss rfinp rfinn inp inn inc outp outn rfp rfn ibias
Xcore outp outn inp inn x1 x2 c1 c2 vss drv_core
Xio outp outn rfp rfn rfinp rfinn inp inn inc vb c1 c2 vcas vdd vss drv_io
Xrep ibias vb vcas vdd vss replica
.ends driver_slice
