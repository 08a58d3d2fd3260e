large_signal: 100 mVpp tones at 1, 2, 4 and 8 MHz through the whole filter at the best code
.param vpp=0.1
.param freq=1Meg
.include benches/fixture.inc
.include cells/gasket_biquad.spice

Vdd vdd 0 {vdd}
Vpins pins 0 {vdd}
Ven en_drive 0 {vdd}
Vin vin_drive 0 dc 0.6 ac 1 sin(0.6 {vpp/2} {freq})
Vmid vmid_drive 0 0.6
Iref iref 0 10u

.include benches/best_code.inc

.control
set wr_singlescale
set wr_vecnames

* four microseconds after 10 us: four periods at 1 MHz, 32 at 8 MHz
alterparam freq = 1Meg
reset
tran 0.5n 14u 10u 0.5n
wrdata large_signal_1m.txt v(vout)
destroy all
alterparam freq = 2Meg
reset
tran 0.5n 14u 10u 0.5n
wrdata large_signal_2m.txt v(vout)
destroy all
alterparam freq = 4Meg
reset
tran 0.5n 14u 10u 0.5n
wrdata large_signal_4m.txt v(vout)
destroy all
alterparam freq = 8Meg
reset
tran 0.5n 14u 10u 0.5n
wrdata large_signal_8m.txt v(vout)
.endc
.end
