margins: operating point of every transistor, code 8
.include benches/fixture.inc
.include cells/gasket_biquad.spice

Vdd vdd 0 {vdd}
Vpins pins 0 {vdd}
Ven en_drive 0 {vdd}
Vin vin_drive 0 0.6
Vmid vmid_drive 0 0.6
Iref iref 0 10u

* written by meas/margins.py probe
.include build/margins/probe.inc
.end
