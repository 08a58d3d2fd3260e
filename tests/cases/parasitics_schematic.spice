* top level of two blocks, as the extracted cases hold them
.subckt gasket_biquad vdd vss vin vout vmid iref en tune0 tune1 tune2 tune3
XCmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xcore vdd vss vin vref vo itune biquad_core
Xout vdd vss vo vout vout ibout en miller_buffer
.ends gasket_biquad
