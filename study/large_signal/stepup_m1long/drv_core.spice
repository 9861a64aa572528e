* drv_core of the candidate stepup_m1long: M1/M2 at the length where the kit rates VGS at 3.3 V,
* widened to 600 um to keep gm at 4 mA, and C_N grown with their Cgd
.subckt drv_core d1 d2 g1 g2 x1 x2 c1 c2 vss
XM1 x1 g1 vss vss sg13_hv_nmos w=600u l=0.6u ng=60
XM2 x2 g2 vss vss sg13_hv_nmos w=600u l=0.6u ng=60
XM3 d1 c1 x1 vss sg13_hv_nmos w=300u l=0.6u ng=40
XM4 d2 c2 x2 vss sg13_hv_nmos w=300u l=0.6u ng=40
XCN1 g1 x2 cap_cmim w=9.8u l=9.8u
XCN2 g2 x1 cap_cmim w=9.8u l=9.8u
.ends drv_core
