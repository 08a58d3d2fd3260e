buffer: supply rejection of one miller_buffer in unity gain
* ibias is fed from an ideal source, as tune_dac's high-impedance pfet mirror does,
* so the ripple on vdd reaches the buffer alone.

Vdd vdd 0 dc {vdd} ac 1
Ven en 0 {vdd}
Vin inp 0 0.6
Ibias 0 ibias 10u

Xbuffer vdd 0 inp out out ibias en miller_buffer

* 1 pF sampling load and wiring
Cload out 0 1p
Cwire out 0 50f

.control
ac dec 50 1k 100Meg
meas ac supply_100k find vdb(out) at=100k
meas ac supply_1m find vdb(out) at=1Meg
let buffer_psrr_100k = -supply_100k
let buffer_psrr_1m = -supply_1m
echo "buffer_psrr_100k_db = $&buffer_psrr_100k"
echo "buffer_psrr_1m_db = $&buffer_psrr_1m"
.endc
.end
