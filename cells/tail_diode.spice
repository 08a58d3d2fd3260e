* Reference diode that the four OTA tails of the core copy
.subckt tail_diode itune vss
XTD itune itune vss vss sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ 300 um2, one unit of the tail array
.ends tail_diode
