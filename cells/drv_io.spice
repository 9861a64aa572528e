* drv_io: written by bin/henbit size driver from spec/driver.tcl; do not edit
* The input's series caps and DC paths, gate bias, common-mode damping, output lift and
* cascode gate bias.
* Ports: d1 d2 drains (outp outn); rfp rfn tap outputs; s1 s2 source pins (rfinp rfinn);
* g1 g2 gates (inp inn); gc the gate tank's centre tap (inc); vb bias line from the replica;
* c1 c2 cascode gates; vcas their DC level, which the replica's cascode shares; vdd vss.
* A cap_cmim's first node is its top plate; rppd bodies sit on the substrate, so their third
* node is vss.
.subckt drv_io d1 d2 rfp rfn s1 s2 g1 g2 gc vb c1 c2 vcas vdd vss
* Cs: source pin to gate, the series arm of the input match; Rs: each source pin's DC path
XCS1 g1 s1 cap_cmim w=20.05u l=20.05u
XCS2 g2 s2 cap_cmim w=20.05u l=20.05u
XRS1 s1 vss vss rppd w=1.0u l=40.0u b=0
XRS2 s2 vss vss rppd w=1.0u l=40.0u b=0
* Rb: bias line to each gate, the gates' DC level without a tank
XRB1 vb g1 vss rppd w=1.0u l=2.8u b=0
XRB2 vb g2 vss rppd w=1.0u l=2.8u b=0
* Common-mode damping: the centre tap carries only common-mode current, so Rcm there loads no
* differential signal; Cdec holds the bias line at AC ground behind it
XRCM gc vb vss rppd w=2.0u l=0.75u b=0
XCD vb vss cap_cmim w=36.0u l=15.0u
* C1 alone from each drain to its tap: the load's half lifted to about 600 ohm
XC11 d1 rfp cap_cmim w=19.2u l=19.2u
XC12 d2 rfn cap_cmim w=19.2u l=19.2u
* Rt: a DC path for each tap, and loss that keeps mu above 1 where the tank shorts the drain
XRT1 rfp vss vss rppd w=1.0u l=9.5u b=0
XRT2 rfn vss vss rppd w=1.0u l=9.5u b=0
* Cascode gate bias: divider to about 0.93 VDD, a feed resistor per side, and a bypass that
* leaves about a third of the drain swing on each cascode gate
XRDT vdd vcas vss rppd w=1.0u l=4.0u b=0
XRDB vcas vss vss rppd w=1.0u l=54.55u b=0
XRC1 vcas c1 vss rppd w=1.0u l=3.8u b=0
XRC2 vcas c2 vss rppd w=1.0u l=3.8u b=0
XCB1 c1 vss cap_cmim w=10.35u l=10.35u
XCB2 c2 vss cap_cmim w=10.35u l=10.35u
.ends drv_io
