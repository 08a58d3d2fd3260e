* small top level for the wiring test
.subckt gasket_biquad vdd vss vin vout vmid iref en tune0 tune1 tune2 tune3
Xdac vdd vss iref en tune0 tune1 tune2 tune3 itune ibref ibout tune_dac
XCmid1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xref vdd vss vmid vref vref ibref en miller_buffer
Xcore vdd vss vin vref vo itune biquad_core
Xout vdd vss vo vout vout ibout en miller_buffer
CWvref vref vss 40f
CWvo vo vss 20f
.ends gasket_biquad
