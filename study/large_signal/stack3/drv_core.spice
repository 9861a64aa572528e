* drv_core of the candidate stack3: the first slice's pair and C_N, with two cascodes a side.
* x1 x2 drains of M1/M2; c1 c2 gates of M3/M4; y1 y2 drains of M3/M4; e1 e2 gates of M5/M6.
.subckt drv_core d1 d2 g1 g2 x1 x2 c1 c2 y1 y2 e1 e2 vss
XM1 x1 g1 vss vss sg13_hv_nmos w=400u l=0.45u ng=40
XM2 x2 g2 vss vss sg13_hv_nmos w=400u l=0.45u ng=40
XM3 y1 c1 x1 vss sg13_hv_nmos w=300u l=0.6u ng=40
XM4 y2 c2 x2 vss sg13_hv_nmos w=300u l=0.6u ng=40
XM5 d1 e1 y1 vss sg13_hv_nmos w=300u l=0.6u ng=40
XM6 d2 e2 y2 vss sg13_hv_nmos w=300u l=0.6u ng=40
XCN1 g1 x2 cap_cmim w=8.0u l=8.0u
XCN2 g2 x1 cap_cmim w=8.0u l=8.0u
.ends drv_core
