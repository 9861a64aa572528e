* drv_io of the candidate raised: the first slice's, with the cascode gates raised and shared
* and the load lifted less. Ports as the first slice's, and vcas for the replica's cascode.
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
* Cascode gate bias: divider to 0.93 VDD (1 kohm Thevenin), a feed resistor per side, and a
* bypass of 216 fF that leaves about 0.36 of the drain swing on each cascode gate
XRDT vdd vcas vss rppd w=2u l=8.27u b=0
XRDB vcas vss vss rppd w=2u l=109.9u b=0
XRC1 vcas c1 vss rppd w=1u l=3.8u b=0
XRC2 vcas c2 vss rppd w=1u l=3.8u b=0
XCB1 c1 vss cap_cmim w=12u l=12u
XCB2 c2 vss cap_cmim w=12u l=12u
.ends drv_io
