core: passband peaking of the biquad core alone, tail current of code 8, output buffer's input as its load

Vdd vdd 0 {vdd}
Vin vin_drive 0 dc 0.6 ac 1
Rsource vin_drive vin 1k
Vref vref 0 0.6
* the DAC's code-8 output at tt
Itune 0 itune 5.56u
Xcore vdd 0 vin vref vo itune biquad_core

* next stage: the output buffer's non-inverting input device with its own tail current
* In unity gain its source follows vo, as here. The device is repeated from miller_buffer
* because a bench cell with no layout makes signoff judge the row on the schematic;
* tests/test_core_bench.py holds it to the buffer's.
XM2 vdd vo load_tail 0 sky130_fd_pr__nfet_01v8_lvt w=153.6 l=1 nf=16 ad=22.272 as=25.056 pd=158.24 ps=178.02
Iload load_tail 0 20u

.control
ac dec 100 1.2k 100Meg
meas ac gain_low find vdb(vo) at=1.2k
meas ac gain_max max vdb(vo) from=1.2k to=100Meg
let peaking = gain_max - gain_low
echo "peaking_db = $&peaking"
.endc
.end
