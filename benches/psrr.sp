psrr: supply to output rejection at the best code, 1 kHz to 1 GHz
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
* The sweep runs to 1 GHz because the ripple of the SerDes core beside the filter lies
* from tens of MHz to beyond it, and a buffer passes the supply above its crossover.
ac dec 50 1k 1G

* supply response of vout and of the two inner nets that feed it, for meas/stopband.py
set wr_singlescale
set wr_vecnames
wrdata psrr_vout.txt vdb(vout)
wrdata psrr_vo.txt vdb(xdut.vo)
wrdata psrr_vref.txt vdb(xdut.vref)

meas ac supply_100k find vdb(vout) at=100k
meas ac supply_1m find vdb(vout) at=1Meg
let p100k = -supply_100k
let p1m = -supply_1m
echo "psrr_100k_db = $&p100k"
echo "psrr_1m_db = $&p1m"
.endc
.end
