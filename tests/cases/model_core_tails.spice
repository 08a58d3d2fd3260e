* biquad_core as extracted with the inner node and two tail nodes unnamed
.subckt biquad_core vdd vss vin vref vo itune
X0 net_4 vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X1 net_4 vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X2 net_7 vss sky130_fd_pr__cap_mim_m3_1 l=16.8 w=16.8
X3 net_7 vss sky130_fd_pr__cap_mim_m3_1 l=16.8 w=16.8
X4 net_7 vss sky130_fd_pr__cap_mim_m3_1 l=16.8 w=16.8
X5 vo vss sky130_fd_pr__cap_mim_m3_1 l=16.8 w=16.8
X6 net_9 vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X7 net_9 vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
.ends
