* driver_slice: the top cell. Hand-written; it only connects the subcells.
.include drv_core.spice
.include drv_io.spice
.include replica.spice
.include bias_ref.spice
.subckt driver_slice vdd vss rfinp rfinn inp inn inc outp outn rfp rfn trim0 trim1 trim2 trim3
Xcore outp outn inp inn x1 x2 c1 c2 vss drv_core
Xio outp outn rfp rfn rfinp rfinn inp inn inc vb c1 c2 vcas vdd vss drv_io
Xrep ibias vb vcas vdd vss replica
Xref vdd vss trim0 trim1 trim2 trim3 ibias bias_ref
.ends driver_slice
