* whole IP with known wiring: vo carries 10 fF to vss and 2 fF to vin, vout 3 fF to vdd in two pieces
.subckt gasket_biquad vdd vss vin vout vmid iref en tune0 tune1 tune2 tune3
X0 vo vin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 vo vss 10f
C1 vin vo 2e-15
C2 vout vdd 1f
C3 vdd vout 2e-15
C4 vout vss 30f
.ends gasket_biquad
