* biquad_core as extracted where the match left the inner node unnamed
.subckt biquad_core vdd vss vin vref vo itune
X0 net_7 vss sky130_fd_pr__cap_mim_m3_1 l=16.8 w=16.8
X1 net_7 vss sky130_fd_pr__cap_mim_m3_1 l=16.8 w=16.8
X2 vo vss sky130_fd_pr__cap_mim_m3_1 l=16.8 w=16.8
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=16.8 w=16.8
X4 net_1 net_2 sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X5 net_7 vin net_3 vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
C0 net_7 vss 2.5e-13
C1 vo net_7 6.0e-14
C2 net_1 net_2 1.0e-15
C3 vin vo
+ 1.4e-14
.ends
