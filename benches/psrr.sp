psrr: supply to output rejection at the best code
.include benches/fixture.inc
.include cells/gasket_biquad.spice

* ripple on the IP's supply alone, the pins keep their own clean high level
Vdd vdd 0 dc {vdd} ac 1
Vpins pins 0 {vdd}
Ven en_drive 0 {vdd}
Vin vin_drive 0 dc 0.6 ac 0
Vmid vmid_drive 0 0.6
Iref iref 0 10u

.include benches/best_code.inc

.control
ac dec 50 1k 10Meg

* supply response curve
set wr_singlescale
set wr_vecnames
wrdata psrr_vout.txt vdb(vout)

meas ac supply_100k find vdb(vout) at=100k
meas ac supply_1m find vdb(vout) at=1Meg
let p100k = -supply_100k
let p1m = -supply_1m
echo "psrr_100k_db = $&p100k"
echo "psrr_1m_db = $&p1m"
.endc
.end
