small stability bench for the wiring test
Vdd vdd 0 1.2
Iref iref 0 10u
Xdac vdd 0 iref en tune0 tune1 tune2 tune3 itune ibref ibout tune_dac
XCmid1 vmid 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xref vdd 0 vmid ref_inn vref ibref en miller_buffer  $ loop opened
Xcore vdd 0 vin vmid vo itune biquad_core
Xout vdd 0 vo out_inn vout ibout en miller_buffer
CWvref vref 0 40f
CWvo vo 0 20e-15
Cload vout 0 1p
Vref_probe ref_inn vref dc 0 ac 1
Iref_probe 0 vref dc 0 ac 0
Vout_probe out_inn vout dc 0 ac 0
Iout_probe 0 vout dc 0 ac 0
.control
ac dec 10 1k 1G
.endc
.end
