stopband: worst attenuation from 50 MHz to 1 GHz at the best code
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
ac dec 100 1k 1G

* output, and the two inner nets that feed it, for meas/stopband.py
set wr_singlescale
set wr_vecnames
wrdata stopband_vout.txt vdb(vout)
wrdata stopband_vo.txt vdb(xdut.vo)
wrdata stopband_vref.txt vdb(xdut.vref)
.endc
.end
