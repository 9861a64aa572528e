* drv_io of the candidate selfbias: each cascode gate takes its DC from its own drain through
* Rf and Rg (0.86 of the drain's average) and about half the drain swing through Cgd3 against
* Cb. vcas is a copy of that DC from vdd, for the replica's cascode only.
.subckt drv_io d1 d2 rfp rfn g1 g2 vb c1 c2 vcas vdd vss
* Rb: bias line to each gate
XRB1 vb g1 vss rppd w=1u l=40u b=0
XRB2 vb g2 vss rppd w=1u l=40u b=0
* C1 alone from each drain to its tap: 50 ohm lifted to about 600 ohm per side
XC11 d1 rfp cap_cmim w=19.3u l=19.3u
XC12 d2 rfn cap_cmim w=19.3u l=19.3u
XRT1 rfp vss vss rppd w=1u l=9.5u b=0
XRT2 rfn vss vss rppd w=1u l=9.5u b=0
* Common-mode damping at the gates, as in the first slice
XCM1 g1 mcm cap_cmim w=21.6u l=21.6u
XCM2 g2 mcm cap_cmim w=21.6u l=21.6u
XRCM mcm vss vss rppd w=10u l=2.2u b=0
* Cascode gates: 20 kohm from the drain, 123 kohm to vss, and 96 fF of bypass
XRF1 d1 c1 vss rppd w=1u l=77u b=0
XRG1 c1 vss vss rppd w=1u l=473u b=0
XRF2 d2 c2 vss rppd w=1u l=77u b=0
XRG2 c2 vss vss rppd w=1u l=473u b=0
XCB1 c1 vss cap_cmim w=8u l=8u
XCB2 c2 vss cap_cmim w=8u l=8u
* The replica's cascode gate
XRVT vdd vcas vss rppd w=1u l=77u b=0
XRVB vcas vss vss rppd w=1u l=473u b=0
.ends drv_io
