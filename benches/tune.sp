tune: cutoff, code step, DC gain and peaking at the best code
.include benches/fixture.inc
.include cells/gasket_biquad.spice

Vdd vdd 0 {vdd}
Vpins pins 0 {vdd}
Ven en_drive 0 {vdd}
Vin vin_drive 0 dc 0.6 ac 1
Vmid vmid_drive 0 0.6
Iref iref 0 10u

.include benches/best_code.inc

.control
* tight reltol as in the search, so the Newton solution from the nodesets is the settled one
option reltol = 1e-6
ac dec 100 1k 100Meg
meas ac g1k find vdb(vout) at=1.2k
meas ac gmax max vdb(vout) from=1.2k to=100Meg
let peak = gmax - g1k

* response curve
set wr_singlescale
set wr_vecnames
wrdata tune_vout.txt vdb(vout)

.endc
.include benches/q_fit.inc

.control
let fc_mhz = const.fc_best/1e6
let step = const.step_pct
echo "fc_mhz = $&fc_mhz"
echo "step_pct = $&step"
echo "gain_db = $&g1k"
echo "peaking_db = $&peak"
echo "q = $&q"

* output offset against the input at DC
op
let offset_mv = (v(vout) - v(vin))*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
