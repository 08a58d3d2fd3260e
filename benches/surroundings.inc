* Bench surroundings of gasket_biquad: source impedances, pin drivers, reference current and load.
* The deck defines Vdd, Vpins (the high level of the static pins), Ven, Vin, Vmid and Iref.

* code bits
.param code=8
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

* static pins through 1 kohm
Etune0 tune0_drive 0 pins 0 {bit0}
Etune1 tune1_drive 0 pins 0 {bit1}
Etune2 tune2_drive 0 pins 0 {bit2}
Etune3 tune3_drive 0 pins 0 {bit3}
Rtune0 tune0_drive tune0 1k
Rtune1 tune1_drive tune1 1k
Rtune2 tune2_drive tune2 1k
Rtune3 tune3_drive tune3 1k
Ren en_drive en 1k

* source impedances
Rsource vin_drive vin 1k
Rmid vmid_drive vmid 10k

* sampling load
Cload vout 0 1p

Xdut vdd 0 vin vout vmid iref en tune0 tune1 tune2 tune3 gasket_biquad
