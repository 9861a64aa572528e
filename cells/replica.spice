* replica: written by bin/henbit size driver from spec/driver.tcl; do not edit
* M1's finger under M3's finger, its gate at vcas, so that the finger's drain sits where M1's
* does. A follower MF sets the gates' bias vb from the cascode's drain, which the current
* ibias holds at the replica's current. M1 has 40 such fingers for every 1 here.
.subckt replica ibias vb vcas vdd vss
XMR xr vb vss vss sg13_hv_nmos w=10.0u l=0.45u ng=1 m=1
XMRC ibias vcas xr vss sg13_hv_nmos w=7.5u l=0.6u ng=1 m=1
XMF vdd ibias vb vss sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
XRF vb vss vss rppd w=0.5u l=10.0u b=0
.ends replica
