# Sizes of the driver slice, written by bin/henbit size driver from spec/driver.tcl; do not edit
# Lengths in um. The layout scripts read this file; the netlists beside it carry the same sizes.

# M1/M2: the gm pair, m1_nf fingers of m1_wf each
set m1_wf 10.0
set m1_nf 40
set m1_l 0.45

# M3/M4: the cascodes, at L >= 0.6 um where the kit rates VGS at 3.3 V
set m3_wf 7.5
set m3_nf 40
set m3_l 0.6

# C_N: cap_cmim, square, equal to M1's whole Cgd as the extraction has it
set cn_side 7.95

# Cs: cap_cmim from each source pin to its gate; Rs: rppd from each source pin to vss
set cs_side 20.05
set rs_w 1.0
set rs_l 40.0

# Rb: rppd from the bias line to each gate
set rb_w 1.0
set rb_l 2.8

# Common-mode damping: Rcm (rppd) from the gate tank's centre tap to the bias line, and Cdec
# (cap_cmim, w x l) from the bias line to vss
set rcm_w 2.0
set rcm_l 0.75
set cd_w 36.0
set cd_l 15.0

# C1: series tap capacitor from each drain to rfp/rfn, alone
set c1_side 19.2

# Rt: rppd from each tap to vss
set rt_w 1.0
set rt_l 9.5

# Cascode gate bias: rppd divider vdd-vcas-vss, a feed resistor and a bypass per side
set rdt_w 1.0
set rdt_l 4.0
set rdb_w 1.0
set rdb_l 54.55
set rc_w 1.0
set rc_l 3.8
set cb_side 10.35

# Replica: rep_nf fingers of M1's own width and length under as many of M3's, and the
# follower MF with its load Rf
set rep_nf 1
set mf_w 2.0
set mf_l 0.45
set rf_w 0.5
set rf_l 10.0
