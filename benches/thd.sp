thd: distortion of a 100 kHz tone at the best code
.param vpp=0.1
.include benches/fixture.inc
.include cells/gasket_biquad.spice

Vdd vdd 0 {vdd}
Vpins pins 0 {vdd}
Ven en_drive 0 {vdd}
Vin vin_drive 0 dc 0.6 ac 1 sin(0.6 {vpp/2} 100k)
Vmid vmid_drive 0 0.6
Iref iref 0 10u

.include benches/best_code.inc

.control
* four whole periods after 10 us, as the model sweeps run the same tone; 50 ns steps give
* 20 points a period of the tenth harmonic
tran 50n 50u 10u 50n
set wr_singlescale
set wr_vecnames
wrdata thd_vout.txt v(vout)
.endc
.end
