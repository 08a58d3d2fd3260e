* part of the output buffer as an extraction names it: fingers renumbered, ends in either order
.subckt miller_buffer vdd vss inp inn out ibias en
X0 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=1
X1 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=1
X2 f1 inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.392 pd=9.89 as=1.392 ps=9.89 w=9.6 l=1
X3 vbn ibias vss sky130_fd_pr__res_high_po_0p35
+ l=100
X4 vcg vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends
