* Four-OTA gm-C biquad core
.subckt biquad_core vdd vss vin vref vo itune

* tail diode, one unit of the tail array
XTD itune itune vss vss sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ 300 um2, matches each tail unit

XOTA1 vdd vss vin vref vx itune ota_ls
XOTA2 vdd vss vref vo vx itune ota_ls
XOTA3 vdd vss vx vref vo itune ota_ls
XOTA4 vdd vss vref vx vx itune ota_ls

* C1 units
XC1U1 vx vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4  $ one common unit for C1 and C2, so Q rests on the count ratio 16:6, set below Butterworth for the OTA lag
XC1U2 vx vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC1U3 vx vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC1U4 vx vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC1U5 vx vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC1U6 vx vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
* C2 units
XC2U1 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4  $ unit sized to leave one spare code at ss_hot and two at ff_cold
XC2U2 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U3 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U4 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U5 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U6 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U7 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U8 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U9 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U10 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U11 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U12 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U13 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U14 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U15 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XC2U16 vo vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4

* wire loads, estimate
CWVX vx vss 50f
CWVO vo vss 50f
CWVREF vref vss 100f
.ends biquad_core
