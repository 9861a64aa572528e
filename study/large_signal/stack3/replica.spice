* replica with both cascodes: a finger each of M1, M3 and M5, gates at vb, vcas and vcas5;
* the follower MF sets vb from the top finger's drain
.subckt replica ibias vb vcas vcas5 vdd vss
XMR xr vb vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMRC yr vcas xr vss sg13_hv_nmos w=7.5u l=0.6u ng=1
XMRE ibias vcas5 yr vss sg13_hv_nmos w=7.5u l=0.6u ng=1
XMF vdd ibias vb vss sg13_hv_nmos w=2u l=0.45u ng=1
XRF vb vss vss rppd w=1u l=150u b=0
.ends replica
