* a capacitor whose value is not a number
.subckt gasket_biquad vdd vss vin vout vmid iref en tune0 tune1 tune2 tune3
C0 vo vss tenf
.ends gasket_biquad
