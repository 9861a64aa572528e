* replica of the candidate stepup_m1long: as the candidate raised's, with M1's longer finger
.subckt replica ibias vb vcas vdd vss
XMR xr vb vss vss sg13_hv_nmos w=10u l=0.6u ng=1
XMRC ibias vcas xr vss sg13_hv_nmos w=7.5u l=0.6u ng=1
XMF vdd ibias vb vss sg13_hv_nmos w=2u l=0.45u ng=1
XRF vb vss vss rppd w=1u l=150u b=0
.ends replica
