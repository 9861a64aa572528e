* bias_ref: written by bin/henbit size bias from spec/bias.tcl; do not edit
* The slice's bias reference (the reference's design record): a beta multiplier on rppd, a
* complementary term, a linear 4-bit trim and the output mirror into the replica's ibias node.
.subckt bias_ref vdd vss trim0 trim1 trim2 trim3 iout

* Beta multiplier, K = 8
XMN1 ngate ngate vss vss sg13_hv_nmos w=40.0u l=4.0u ng=1 m=1
XMN1C ncas ncas ngate vss sg13_hv_nmos w=40.0u l=1.0u ng=1 m=1
XMN2 mid ngate degen vss sg13_hv_nmos w=40.0u l=4.0u ng=1 m=8
XMN2C pgate ncas mid vss sg13_hv_nmos w=40.0u l=1.0u ng=1 m=8
XMP1 ncas pgate vdd vdd sg13_hv_pmos w=40.0u l=5.0u ng=1 m=1
XMP2 pgate pgate vdd vdd sg13_hv_pmos w=40.0u l=5.0u ng=1 m=1
* Rs, rppd units in series. Their bodies sit on the substrate, on vss.
XRS_1 degen degen1 vss rppd w=0.5u l=20.0u b=0
XRS_2 degen1 degen2 vss rppd w=0.5u l=20.0u b=0
XRS_3 degen2 vss vss rppd w=0.5u l=20.0u b=0

* Zero state held
* The core's loop gain is K at zero current, so off-state leakage and a fast VDD ramp would start
* it without the start-up circuit. The gate lines ride their rails through the capacitors (top
* plate first), and two devices held off out-leak MN2 and MP1, so that only XST starts the core.
XCP pgate vdd cap_cmim w=40.0u l=40.0u
XCN ncas vss cap_cmim w=40.0u l=40.0u
XLP pgate vdd vdd vdd sg13_hv_pmos w=80.0u l=1.0u ng=1 m=4
XLN ngate vss vss vss sg13_hv_nmos w=80.0u l=1.0u ng=1 m=4

* Start-up
XSU1 sense vss pull1 vdd sg13_hv_pmos w=0.3u l=10.0u ng=1 m=1
XSU2 pull1 vss pull2 vdd sg13_hv_pmos w=0.3u l=10.0u ng=1 m=1
XSU3 pull2 vss pull3 vdd sg13_hv_pmos w=0.3u l=10.0u ng=1 m=1
XSU4 pull3 vss vdd vdd sg13_hv_pmos w=0.3u l=10.0u ng=1 m=1
XSD sense ngate vss vss sg13_hv_nmos w=40.0u l=4.0u ng=1 m=2
XST pgate sense ncas vss sg13_hv_nmos w=0.3u l=2.0u ng=1 m=1

* Complementary term, VSG of MA over R2
* MH feeds this stage from the core's gate line, so it carries nothing while the core is off.
XMH ctop pgate vdd vdd sg13_hv_pmos w=40.0u l=1.0u ng=1 m=1
XMB cdrain ngate vss vss sg13_hv_nmos w=40.0u l=4.0u ng=1 m=1
XMA cdrain cgate ctop vdd sg13_hv_pmos w=40.0u l=1.0u ng=1 m=1
XMF sum cdrain cgate vdd sg13_hv_pmos w=10.0u l=1.0u ng=1 m=1
XR2_1 ctop ctat1 vss rppd w=0.5u l=20.0u b=0
XR2_2 ctat1 ctat2 vss rppd w=0.5u l=20.0u b=0
XR2_3 ctat2 ctat3 vss rppd w=0.5u l=20.0u b=0
XR2_4 ctat3 ctat4 vss rppd w=0.5u l=20.0u b=0
XR2_5 ctat4 ctat5 vss rppd w=0.5u l=20.0u b=0
XR2_6 ctat5 ctat6 vss rppd w=0.5u l=20.0u b=0
XR2_7 ctat6 ctat7 vss rppd w=0.5u l=20.0u b=0
XR2_8 ctat7 ctat8 vss rppd w=0.5u l=20.0u b=0
XR2_9 ctat8 ctat9 vss rppd w=0.5u l=20.0u b=0
XR2_10 ctat9 ctat10 vss rppd w=0.5u l=20.0u b=0
XR2_11 ctat10 ctat11 vss rppd w=0.5u l=20.0u b=0
XR2_12 ctat11 ctat12 vss rppd w=0.5u l=20.0u b=0
XR2_13 ctat12 ctat13 vss rppd w=0.5u l=20.0u b=0
XR2_14 ctat13 ctat14 vss rppd w=0.5u l=20.0u b=0
XR2_15 ctat14 cgate vss rppd w=0.5u l=20.0u b=0

* Proportional term
XMC sum pgate vdd vdd sg13_hv_pmos w=50.0u l=5.0u ng=1 m=1

* Sum and trim
* Every group has its switch, the base group's held on, so that all groups see the same drain.
* MS and the base group stand in segments, each of the base group's with its own switch.
XMS sum sum vss vss sg13_hv_nmos w=26.0u l=40.0u ng=1 m=4
XMT_1 unit_1 sum vss vss sg13_hv_nmos w=28.0u l=40.0u ng=1 m=1
XWT_1 master vdd unit_1 vss sg13_hv_nmos w=28.0u l=0.6u ng=1 m=1
XMT_2 unit_2 sum vss vss sg13_hv_nmos w=28.0u l=40.0u ng=1 m=1
XWT_2 master vdd unit_2 vss sg13_hv_nmos w=28.0u l=0.6u ng=1 m=1
XMT_3 unit_3 sum vss vss sg13_hv_nmos w=28.0u l=40.0u ng=1 m=1
XWT_3 master vdd unit_3 vss sg13_hv_nmos w=28.0u l=0.6u ng=1 m=1
XMT_4 unit_4 sum vss vss sg13_hv_nmos w=28.0u l=40.0u ng=1 m=1
XWT_4 master vdd unit_4 vss sg13_hv_nmos w=28.0u l=0.6u ng=1 m=1
XMT0 bit0 sum vss vss sg13_hv_nmos w=4.0u l=40.0u ng=1 m=1
XWT0 master trim0 bit0 vss sg13_hv_nmos w=4.0u l=0.6u ng=1 m=1
XMT1 bit1 sum vss vss sg13_hv_nmos w=8.0u l=40.0u ng=1 m=1
XWT1 master trim1 bit1 vss sg13_hv_nmos w=8.0u l=0.6u ng=1 m=1
XMT2 bit2 sum vss vss sg13_hv_nmos w=16.0u l=40.0u ng=1 m=1
XWT2 master trim2 bit2 vss sg13_hv_nmos w=16.0u l=0.6u ng=1 m=1
XMT3 bit3 sum vss vss sg13_hv_nmos w=32.0u l=40.0u ng=1 m=1
XWT3 master trim3 bit3 vss sg13_hv_nmos w=32.0u l=0.6u ng=1 m=1

* Output mirror
XMM master master vdd vdd sg13_hv_pmos w=30.0u l=1.0u ng=1 m=2
XMO iout master vdd vdd sg13_hv_pmos w=30.0u l=1.0u ng=1 m=20

* Dummies of the drawn rows, one at each end
XDMO vdd vdd vdd vdd sg13_hv_pmos w=30.0u l=1.0u ng=1 m=2
XDMT vss vss vss vss sg13_hv_nmos w=8.0u l=40.0u ng=1 m=2
.ends bias_ref
