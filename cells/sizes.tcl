# Sizes of the driver slice, from the hand calculation in the sizing notes.
# Hand-written for now; `henbit size driver` generates this file later.
# Lengths in um. The SPICE netlists in cells/ carry the same numbers; tests/test_sizes.py
# holds the two equal.

# M1/M2: the gm pair, m1_nf fingers of m1_wf each
set m1_wf 10.0
set m1_nf 40
set m1_l 0.45

# M3/M4: the cascodes, at L >= 0.6 um where the kit rates VGS at 3.3 V
set m3_wf 7.5
set m3_nf 40
set m3_l 0.6

# C_N: cap_cmim, square, equal to the whole Cgd of M1 (design review DR-1)
set cn_side 8.0

# C1: series tap capacitor from each drain to rfp/rfn; C2: shunt from rfp/rfn to vss
set c1_side 18.0
set c2_side 24.0

# Rt: rppd from each tap to vss
set rt_w 1.0
set rt_l 9.5

# Rb: rppd from the bias line to each gate
set rb_w 1.0
set rb_l 40.0

# Common-mode damping at the gates: Ccm from each gate to mcm, Rcm (rppd) from mcm to vss
set ccm_side 21.6
set rcm_w 10.0
set rcm_l 2.2

# Cascode gate bias: rppd divider vdd-vcas-vss, a feed resistor and a bypass per side
set rdt_w 2.0
set rdt_l 10.6
set rdb_w 2.0
set rdb_l 28.5
set rc_w 1.0
set rc_l 3.8
set cb_side 40.0

# Replica: fingers of M1's own width and length, diode-connected
set rep_nf 1
