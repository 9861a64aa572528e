* drv_io: gate bias resistors, output tap divider, tap resistors and cascode gate bias.
* Hand-written; the sizing notes give each size, cells/sizes.tcl holds the same numbers.
* Ports: d1 d2 drains (outp outn); rfp rfn tap outputs; g1 g2 gates (inp inn);
* vb bias line from the replica; c1 c2 cascode gates; vdd vss.
* rppd bodies sit on the substrate, so their third node is vss.
.subckt drv_io d1 d2 rfp rfn g1 g2 vb c1 c2 vdd vss
* Rb: bias line to each gate
XRB1 vb g1 vss rppd w=1u l=40u b=0
XRB2 vb g2 vss rppd w=1u l=40u b=0
* C1 from each drain to its tap, C2 from the tap to vss: lifts 50 ohm per side to the drain
XC11 d1 rfp cap_cmim w=18u l=18u
XC12 d2 rfn cap_cmim w=18u l=18u
XC21 rfp vss cap_cmim w=24u l=24u
XC22 rfn vss cap_cmim w=24u l=24u
* Rt: a DC path for each tap, and loss that keeps mu above 1 where the tank shorts the drain
XRT1 rfp vss vss rppd w=1u l=9.5u b=0
XRT2 rfn vss vss rppd w=1u l=9.5u b=0
* Common-mode damping at the gates: Ccm from each gate to mcm, Rcm from mcm to vss. The
* differential signal leaves mcm at AC ground and sees only Ccm; the common mode, which the
* cross-coupled C_N feeds back with twice Cgd, is loaded by Rcm (the sizing notes, section 7)
XCM1 g1 mcm cap_cmim w=21.6u l=21.6u
XCM2 g2 mcm cap_cmim w=21.6u l=21.6u
XRCM mcm vss vss rppd w=10u l=2.2u b=0
* Cascode gate bias: divider to vcas, a feed resistor per side, and a bypass per side that
* leaves part of the drain swing on the cascode gate (design review DR-3)
XRDT vdd vcas vss rppd w=2u l=10.6u b=0
XRDB vcas vss vss rppd w=2u l=28.5u b=0
XRC1 vcas c1 vss rppd w=1u l=3.8u b=0
XRC2 vcas c2 vss rppd w=1u l=3.8u b=0
XCB1 c1 vss cap_cmim w=40u l=40u
XCB2 c2 vss cap_cmim w=40u l=40u
.ends drv_io
