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
set cn_side 7.75

# Cs: cap_cmim from each source pin to its gate; Rs: rppd from each source pin to vss
set cs_side 20.0
set rs_w 1.0
set rs_l 40.0

# Rb: rppd from the bias line to each gate
set rb_w 1.0
set rb_l 3.0

# Common-mode damping: Rcm (rppd) from the gate tank's centre tap to the bias line, and Cdec
# (cap_cmim, w x l) from the bias line to vss
set rcm_w 2.0
set rcm_l 0.75
set cd_w 36.0
set cd_l 15.0

# C1: series tap capacitor from each drain to rfp/rfn, alone
set c1_side 19.3

# Rt: rppd from each tap to vss
set rt_w 1.0
set rt_l 9.5

# Cascode gate bias: rppd divider vdd-vcas-vss, a feed resistor and a bypass per side
set rdt_w 1.0
set rdt_l 4.0
set rdb_w 1.0
set rdb_l 54.9
set rc_w 1.0
set rc_l 3.8
set cb_side 10.5

# Replica: rep_nf fingers of M1's own width and length under as many of M3's, and the
# follower MF with its load Rf
set rep_nf 1
set mf_w 2.0
set mf_l 0.45
set rf_w 0.5
set rf_l 10.0
