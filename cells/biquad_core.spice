* Four-OTA gm-C biquad core
.subckt biquad_core vdd vss vin vref vo itune

* tail diode, one unit of the tail array, shared with the ota bench
Xdiode itune vss tail_diode

* input pair of OTAs in parallel, each sees only vin - vo
XOTA1 vdd vss vin vo vx itune ota_ls
XOTA2 vdd vss vin vo vx itune ota_ls
XOTA3 vdd vss vx vref vo itune ota_ls
XOTA4 vdd vss vref vx vx itune ota_ls

* C1 units
XC1U1 vx vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8  $ one common unit for C1 and C2, so Q rests on the count ratio 37:6, set below Butterworth for the OTA lag
XC1U2 vx vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC1U3 vx vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC1U4 vx vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC1U5 vx vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC1U6 vx vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
* C2 units
XC2U1 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8  $ unit sized to leave one spare code at ss_hot and two at ff_cold
XC2U2 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U3 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U4 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U5 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U6 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U7 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U8 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U9 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U10 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U11 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U12 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U13 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U14 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U15 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U16 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U17 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U18 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U19 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U20 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U21 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U22 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U23 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U24 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U25 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U26 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U27 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U28 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U29 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U30 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U31 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U32 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U33 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U34 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U35 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U36 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2U37 vo vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8

.ends biquad_core
