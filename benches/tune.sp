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
ac dec 100 1k 100Meg
meas ac g1k find vdb(vout) at=1.2k
meas ac gmax max vdb(vout) from=1.2k to=100Meg
let peak = gmax - g1k

* Q from the magnitude at fc/2 and fc: 1/|H|^2 = 1 + a f^2 + b f^4 for a second-order low-pass
let f1 = const.fc_best/2
let f2 = const.fc_best
meas ac g_half find vdb(vout) at=$&f1
meas ac g_fc find vdb(vout) at=$&f2
let y1 = 10^(-(g_half - g1k)/10) - 1
let y2 = 10^(-(g_fc - g1k)/10) - 1
let sq1 = f1*f1
let sq2 = f2*f2
let det = sq1*sq2*(sq2 - sq1)
let coef_a = (y1*sq2*sq2 - y2*sq1*sq1)/det
let coef_b = (y2*sq1 - y1*sq2)/det
let f0_sq = 1/sqrt(coef_b)
let q = 1/sqrt(coef_a*f0_sq + 2)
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
