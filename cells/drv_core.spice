* drv_core: written by bin/henbit size driver from spec/driver.tcl; do not edit
* The differential gm pair M1/M2 with cascodes M3/M4 and cross-coupled C_N. A transistor of N
* fingers is written ng=1 m=N, as drawn: the kit's model adds its gate contact resistance once
* per instance.
* Ports: d1 d2 cascode drains (outp outn); g1 g2 gates of the pair (inp inn);
* x1 x2 drains of M1/M2, which are the cascode sources; c1 c2 cascode gates; vss.
* C_N runs from each gate to the opposite M1/M2 drain; the cap_cmim top plate is its first node.
.subckt drv_core d1 d2 g1 g2 x1 x2 c1 c2 vss
XM1 x1 g1 vss vss sg13_hv_nmos w=10.0u l=0.45u ng=1 m=40
XM2 x2 g2 vss vss sg13_hv_nmos w=10.0u l=0.45u ng=1 m=40
XM3 d1 c1 x1 vss sg13_hv_nmos w=7.5u l=0.6u ng=1 m=40
XM4 d2 c2 x2 vss sg13_hv_nmos w=7.5u l=0.6u ng=1 m=40
XCN1 g1 x2 cap_cmim w=7.95u l=7.95u
XCN2 g2 x1 cap_cmim w=7.95u l=7.95u
.ends drv_core
