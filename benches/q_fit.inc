* Q of a second-order low-pass from its magnitude at fc/2 and fc, where
* 1/|H|^2 = 1 + a f^2 + b f^4 with b = 1/f0^4 and a = (1/Q^2 - 2)/f0^2.
* Needs the AC plot current with vdb(vout), g1k (the gain in dB well below the cutoff)
* and const.fc_best (the -3 dB frequency in Hz); leaves q.
.control
let f1 = const.fc_best/2
let f2 = const.fc_best
meas ac g_half find vdb(vout) at=$&f1
meas ac g_fc find vdb(vout) at=$&f2
let y1 = 10^(-(g_half - g1k)/10) - 1
let y2 = 10^(-(g_fc - g1k)/10) - 1
let sq1 = f1*f1
let sq2 = f2*f2
let det = sq1*sq2*(sq2 - sq1)
let coef_a = (y1*sq2*sq2 - y2*sq1*sq1)/det
let coef_b = (y2*sq1 - y1*sq2)/det
let f0_sq = 1/sqrt(coef_b)
let q = 1/sqrt(coef_a*f0_sq + 2)
.endc
