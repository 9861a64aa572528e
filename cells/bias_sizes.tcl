# Sizes of the bias reference bias_ref, written by bin/henbit size bias from spec/bias.tcl; do not edit
# Lengths in um; a count of fingers is that many instances of one width (ng=1 m=N).

# Core: the beta multiplier, MN2 k times MN1, each under its cascode, and the PMOS mirror
set ref_wf 40.0
set mn1_l 4.0
set mn1_nf 1
set ref_k 8
set mnc_l 1.0
set mp_l 5.0
set mp_nf 1

# rppd units, w x l, all alike: Rs of the core and R2 of the complementary term
set r_w 0.5
set r_l 20.0
set rs_units 3
set r2_units 15

# Zero state: the gate lines held at their rails (cap_cmim, square) and two wide devices held off
set cz_side 40.0
set leak_w 80.0
set leak_l 1.0
set leak_nf 4

# Start-up: a stack of long PMOS pulling the sense node up, SD (MN1's length) pulling it down,
# and the start-up device ST
set su_w 0.3
set su_l 10.0
set su_count 4
set sd_nf 2
set st_w 0.3
set st_l 2.0

# Complementary term: MH feeds it from the core's gate line, MB (MN1's length) biases MA, MF
# holds MA's source-gate voltage across R2, one finger each
set mh_nf 1
set mb_nf 1
set ma_nf 1
set mf_wf 10.0
set ct_l 1.0

# Proportional term: MC at the core's PMOS length, one finger
set mc_wf 50.0

# Sum and trim: MS takes the sum; the master takes trim_base units and 1, 2, 4, 8 switched units.
# Each group is one device of its units' width, with a switch of the same number of units; MS and
# the base group are trim_segments such devices each, none wider than 32.0 um.
set unit_w 4.0
set unit_l 40.0
set sum_units 26
set trim_base 28
set trim_segments 4
set switch_w 4.0
set switch_l 0.6
set trim_dummy_w 8.0

# Output mirror: the master MM and the output MO into the replica's ibias node
set out_wf 30.0
set out_l 1.0
set master_nf 2
set out_nf 20
