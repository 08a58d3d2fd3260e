buffer_pm: loop gain of the output buffer alone in unity gain with its real load and bias
* A double-injection probe at the inverting input (meas/loop_gain.py) keeps the input gate
* on the output as a load, as in the filter.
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
Vprobe inn out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1k 10G
wrdata loop_voltage.txt v(out) v(inn)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1k 10G
wrdata loop_current.txt i(vprobe)
.endc
.end
