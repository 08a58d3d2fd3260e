power: supply current at code 15 and with enable low
.include benches/fixture.inc
.include cells/gasket_biquad.spice

Vdd vdd 0 {vdd}
Vpins pins 0 {vdd}
Ven en_drive 0 {vdd}
Vin vin_drive 0 0.6
Vmid vmid_drive 0 0.6
Iref iref 0 10u

.control
* highest code, enabled
alterparam code = 15
reset
tran 50n 20u
meas tran supply_on avg i(vdd) from=15u to=20u
let idd_code15 = -supply_on*1e6
set idd_code15_s = "$&idd_code15"
destroy all

* enable low; the reference current that the bench draws through the pin's diode is taken off
alter @ven[dc] = 0
tran 50n 20u
meas tran supply_off avg i(vdd) from=15u to=20u
let idd_off = -supply_off*1e6 - 10
echo "idd_code15_ua = $idd_code15_s"
echo "idd_off_ua = $&idd_off"
.endc
.end
