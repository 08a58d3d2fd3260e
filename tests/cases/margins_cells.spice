* two-level hierarchy for the flattening test
.subckt leaf_pair vdd vss a y
XMN y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 y vss vss sky130_fd_pr__res_high_po_0p35 l=10
.ends leaf_pair
.subckt top_pair vdd vss a y
Xfirst vdd vss a m leaf_pair
Xsecond vdd vss m y leaf_pair
XC1 y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends top_pair
