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
* passband tone, two periods after 2 us, 125 points a period
alterparam code = 8
alterparam freq = 400k
reset
tran 20n 7u 2u 20n
meas tran pass_max max v(vout)
meas tran pass_min min v(vout)
let pass_pp = pass_max - pass_min
set pass_level = "$&pass_pp"

* stopband tone, ten periods after 2 us, 50 points a period
alterparam freq = 20Meg
reset
tran 1n 2.5u 2u 1n
meas tran stop_max max v(vout)
meas tran stop_min min v(vout)
let stop_pp = stop_max - stop_min
let rejection = 20*log10($pass_level/stop_pp)
echo "rejection_db = $&rejection"
.endc
.end
