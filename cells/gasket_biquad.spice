* gasket_biquad top level
.subckt gasket_biquad vdd vss vin vout vmid iref en tune0 tune1 tune2 tune3

* bias and tuning
Xdac vdd vss iref en tune0 tune1 tune2 tune3 itune ibref ibout tune_dac

* mid-rail reference
* Cmid holds the kT/C noise of the bench's 10 kohm near 25 uV rms, which vref passes to vo
* above the cutoff. With 10 kohm its corner is about 2.4 MHz, so it does not filter vmid ripple in band.
XCmid1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCmid2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCmid3 vmid vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCmid4 vmid vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xref vdd vss vmid vref vref ibref en ref_buffer

* filter
Xcore vdd vss vin vref vo itune biquad_core

* output buffer
Xout vdd vss vo vout vout ibout en miller_buffer

.ends gasket_biquad
