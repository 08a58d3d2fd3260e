top: supply rejection and stopband of the whole extracted IP at the best code
.include benches/surroundings.inc
.include cells/gasket_biquad.spice

Vdd vdd 0 dc {vdd} ac 0
Vpins pins 0 {vdd}
Ven en_drive 0 {vdd}
Vin vin_drive 0 dc 0.6 ac 1
Vmid vmid_drive 0 0.6
Iref iref 0 10u

.include benches/best_code.inc

.control
* tight reltol as in the search, so the Newton solution from the nodesets is the settled one
option reltol = 1e-6
set wr_singlescale
set wr_vecnames

* vin to vout, for the stopband from 50 MHz, on the grid of the biquad stopband bench
ac dec 100 1k 1G
wrdata top_stopband.txt vdb(vout)

* vdd alone to vout, for the rejection at 100 kHz and from 1 MHz, on the grid of the psrr bench
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac dec 50 1k 1G
wrdata top_psrr.txt vdb(vout)
meas ac supply_100k find vdb(vout) at=100k
let p100k = -supply_100k
echo "psrr_100k_db = $&p100k"
.endc
.end
