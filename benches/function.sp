function: the whole filter passes 400 kHz and rejects 20 MHz, code 8
.param freq=400k
.include benches/fixture.inc
.include cells/gasket_biquad.spice

Vdd vdd 0 {vdd}
Vpins pins 0 {vdd}
Ven en_drive 0 {vdd}
Vin vin_drive 0 dc 0.6 sin(0.6 0.05 {freq})
Vmid vmid_drive 0 0.6
Iref iref 0 10u

.control
* passband tone, two periods after 5 us
alterparam code = 8
alterparam freq = 400k
reset
tran 5n 10u 5u 5n
meas tran pass_max max v(vout)
meas tran pass_min min v(vout)
let pass_pp = pass_max - pass_min
set pass_level = "$&pass_pp"

* stopband tone, ten periods after 5 us
alterparam freq = 20Meg
reset
tran 0.2n 5.5u 5u 0.2n
meas tran stop_max max v(vout)
meas tran stop_min min v(vout)
let stop_pp = stop_max - stop_min
let rejection = 20*log10($pass_level/stop_pp)
echo "rejection_db = $&rejection"
.endc
.end
