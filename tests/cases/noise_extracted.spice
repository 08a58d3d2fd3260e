* the same part as an extraction names it: fingers renumbered, ends in either order
.subckt miller_buffer vdd vss inp inn out ibias en
X0 s1 ibias vss vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=1
X1 vss ibias s1 vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=1
X2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=1
X3 s2 s1 vss sky130_fd_pr__res_high_po w=1 l=32
X4 vcg vcb vss sky130_fd_pr__res_high_po_0p35
+ l=300
X5 vcg vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
X6 s9 ibias vss vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=1
C0 s1 vss 1.2f
.ends
