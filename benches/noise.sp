noise: integrated output noise from 10 kHz to 10 MHz at the best code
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
* the bench's own 1 kohm and 10 kohm are counted, as the ADC sees them
noise v(vout) vin dec 50 10k 10Meg

* noise density curve
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_vout.txt onoise_spectrum

setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"
.endc
.end
