buffer: supply rejection of one miller_buffer in unity gain, biased as in the filter
.include benches/dac_bias.inc

Vdd vdd 0 dc {vdd} ac 1
Ven en 0 {vdd}
Vin inp 0 0.6
Xbias vdd 0 ibias dac_bias

Xbuffer vdd 0 inp out out ibias en miller_buffer

* 1 pF sampling load and the vout wiring estimate
.include benches/wire_loads.inc
Xwires 0 0 0 out 0 0 0 wire_loads
Cload out 0 1p

.control
ac dec 50 1k 1G

* supply response for meas/stopband.py
set wr_singlescale
set wr_vecnames
wrdata buffer_vout.txt vdb(out)

meas ac supply_100k find vdb(out) at=100k
meas ac supply_1m find vdb(out) at=1Meg
let buffer_psrr_100k = -supply_100k
let buffer_psrr_1m = -supply_1m
echo "buffer_psrr_100k_db = $&buffer_psrr_100k"
echo "buffer_psrr_1m_db = $&buffer_psrr_1m"
.endc
.end
