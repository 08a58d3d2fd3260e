* part of a buffer, as its schematic names the devices
.subckt miller_buffer vdd vss inp inn out ibias en
XM5A s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=35 l=1 nf=5
XM5B s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=35 l=1 nf=5
XRS s1 s2 vss sky130_fd_pr__res_high_po w=1 l=32  $ between the tails
XRF vcb vcg vss sky130_fd_pr__res_high_po w=0.35 l=300
XCF vcg vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends miller_buffer
