buffer_pm: loop gain of the output buffer alone in unity gain with its real load and bias
* The loop is opened at the inverting input: DC closes through Lfb, and the AC test
* signal enters through Cinject, so the operating point is the closed loop's.
.include benches/dac_bias.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vin inp 0 0.6
Xbias vdd 0 ibias dac_bias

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
let pm = 180 + unity_deg
let gbw = unity/1e6
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"

* The gain margin is the least distance below 0 dB wherever the phase lies beyond -180 deg.
let deepest = vecmin(loop_deg)
if deepest > -180
  echo "note: the loop phase stays above -180 deg up to 10 GHz, so the margin is read at 10 GHz"
  echo "note: it is a lower bound while the loop gain keeps falling"
  let gain_margin_db = -loop_db[length(loop_db) - 1]
else
  let beyond = loop_deg le -180
  let gain_beyond = loop_db*beyond - 1000*(1 - beyond)
  let gain_margin_db = -vecmax(gain_beyond)
end
echo "gain_margin_db = $&gain_margin_db"
.endc
.end
