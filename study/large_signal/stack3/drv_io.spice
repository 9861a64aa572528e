* drv_io of the candidate stack3: the middle gates at 0.70 VDD with a share of about 0.2, the top
* gates at 0.98 VDD with a share of about 0.5.
.subckt drv_io d1 d2 rfp rfn g1 g2 vb c1 c2 e1 e2 vcas vcas5 vdd vss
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
* Middle gates: divider to 0.70 VDD, feed resistors and 600 fF of bypass
XRDT vdd vcas vss rppd w=2u l=10.99u b=0
XRDB vcas vss vss rppd w=2u l=25.64u b=0
XRC1 vcas c1 vss rppd w=1u l=3.8u b=0
XRC2 vcas c2 vss rppd w=1u l=3.8u b=0
XCB1 c1 vss cap_cmim w=20u l=20u
XCB2 c2 vss cap_cmim w=20u l=20u
* Top gates: divider to 0.98 VDD, feed resistors and 96 fF of bypass
XRET vdd vcas5 vss rppd w=2u l=7.85u b=0
XREB vcas5 vss vss rppd w=2u l=384.6u b=0
XRE1 vcas5 e1 vss rppd w=1u l=3.8u b=0
XRE2 vcas5 e2 vss rppd w=1u l=3.8u b=0
XCE1 e1 vss cap_cmim w=8u l=8u
XCE2 e2 vss cap_cmim w=8u l=8u
.ends drv_io
