buffer_pm: loop gain of the output buffer alone in unity gain with its real load
* The loop is opened at the inverting input: DC closes through Lfb, and the AC test
* signal enters through Cinject, so the operating point is the closed loop's.

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vin inp 0 0.6
Ibias 0 ibias 10u

Xbuffer vdd 0 inp inn out ibias en miller_buffer

* 1 pF sampling load and the vout wiring estimate
.include benches/wire_loads.inc
Xwires 0 0 0 out 0 0 0 wire_loads
Cload out 0 1p

* loop-gain probe
Lfb out inn 1G
Cinject inject inn 1
Vprobe inject 0 dc 0 ac 1

.control
ac dec 100 1k 10G
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity
meas ac flip when loop_deg=-180 fall=1
meas ac flip_db find loop_db at=flip
let pm = 180 + unity_deg
let gbw = unity/1e6
let margin = -flip_db
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
echo "gm_db = $&margin"
.endc
.end
