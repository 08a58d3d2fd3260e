* a netlist that ngspice cannot read
.subckt ota_ls vdd vss inp inn out ntail
XT1 ns ntail vss vss sky130_fd_pr__nfet_01v8 w=sixty l=5
.ends ota_ls
this line is not spice
