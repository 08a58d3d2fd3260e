startup: output settling after a 10 us supply ramp with enable, and supply current
.param tramp=10u
.include benches/fixture.inc
.include cells/gasket_biquad.spice

* DC values serve the code search, the ramps the transient
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vpins pins 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ven en_drive 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vin vin_drive 0 dc 0.6 ac 1 pwl(0 0 {tramp} 0.6)
Vmid vmid_drive 0 dc 0.6 pwl(0 0 {tramp} 0.6)
Iref iref 0 dc 10u pwl(0 0 {tramp} 10u)

.include benches/best_code.inc

.control
* final value from the last 5 us; the old 35 to 40 us window gave the same to 5 digits
tran 20n 30u
meas tran final avg v(vout) from=25u to=30u
let band = 0.01*final
let error = abs(v(vout) - final) - band
meas tran settle when error=0 cross=last
let settle_us = settle*1e6
meas tran supply avg i(vdd) from=25u to=30u
let idd_ua = -supply*1e6
echo "settle_us = $&settle_us"
echo "idd_ua = $&idd_ua"
.endc
.end
