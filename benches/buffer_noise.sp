buffer_noise: output noise of one miller_buffer in unity gain, biased as in the filter
* meas/noise_contributors.py ranks ngspice's per-device summary and names each device after
* cells/miller_buffer.spice by its nets, since the extracted fingers are renumbered. Its
* post.log lists the largest with their share of the power, and noise_<device>_uv prints each.
.include benches/dac_bias.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vin inp 0 dc 0.6 ac 1
Xbias vdd 0 ibias dac_bias

Xbuffer vdd 0 inp out out ibias en miller_buffer

* 1 pF sampling load and the vout wiring estimate
.include benches/wire_loads.inc
Xwires 0 0 0 out 0 0 0 wire_loads
Cload out 0 1p

.control
* the last argument asks for the per-device summary
noise v(out) vin dec 50 10k 10Meg 1

setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"
print all > buffer_noise_devices.txt
.endc
.end
