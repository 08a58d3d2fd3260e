ota: one ota_ls biased as in the core, gm against code, phase at 4 MHz, gain and offset

* code bits
.param code=8
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

Vdd vdd 0 dc {vdd} ac 0
Iref iref 0 10u

* static pins through 1 kohm
Etune0 tune0_drive 0 vdd 0 {bit0}
Etune1 tune1_drive 0 vdd 0 {bit1}
Etune2 tune2_drive 0 vdd 0 {bit2}
Etune3 tune3_drive 0 vdd 0 {bit3}
Rtune0 tune0_drive tune0 1k
Rtune1 tune1_drive tune1 1k
Rtune2 tune2_drive tune2 1k
Rtune3 tune3_drive tune3 1k
Ren vdd en 1k

* DAC and the core's tail diode
Xdac vdd 0 iref en tune0 tune1 tune2 tune3 itune ibref ibout tune_dac
Xdiode itune 0 tail_diode
* buffer bias outputs land near the level of their nfet diodes
Vibref ibref 0 0.5
Vibout ibout 0 0.5

* inputs at the 0.6 V common mode, output held at 0.6 V
Vinp inp 0 dc 0.6 ac 0.5
Vinn inn 0 dc 0.6 ac 0.5 180
Vout out 0 dc 0.6 ac 0
Xota vdd 0 inp inn out itune ota_ls

.control
* i(vout) is the current out of the OTA into the held output
* The codes are written out because alterparam read an empty value from a loop variable.
let gms = vector(3)
alterparam code = 0
reset
ac lin 1 1k 1k
let gm = real(i(vout))
set gm_now = "$&gm"
destroy all
setplot const
let gms[0] = $gm_now
alterparam code = 8
reset
ac lin 1 1k 1k
let gm = real(i(vout))
set gm_now = "$&gm"
destroy all
setplot const
let gms[1] = $gm_now
alterparam code = 15
reset
ac lin 1 1k 1k
let gm = real(i(vout))
set gm_now = "$&gm"
destroy all
setplot const
let gms[2] = $gm_now
let gm0_us = gms[0]*1e6
let gm8_us = gms[1]*1e6
let gm15_us = gms[2]*1e6
let gm_ratio = gms[2]/gms[0]

* code 8 from here on; each figure is kept as a string across plots
alterparam code = 8
reset
op
let offset_na = i(vout)*1e9
let offset_mv = i(vout)/const.gms[1]*1e3
let pair_vgs = v(inp) - v(xota.ns)
set pair_vgs_s = "$&pair_vgs"
set offset_na_s = "$&offset_na"
set offset_mv_s = "$&offset_mv"
destroy all

ac lin 1 4Meg 4Meg
let lag = -180/pi*cph(i(vout))
set lag_s = "$&lag"
destroy all

* output resistance, inputs still
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1k 1k
let rout = 1/abs(real(i(vout)))
let gain_db = 20*log10(const.gms[1]*rout)
set gain_s = "$&gain_db"
destroy all

* supply ripple alone, referred to the input
alter @vout[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 100k 100k
let supply_mv_v = abs(i(vout))/const.gms[1]*1e3
set supply_s = "$&supply_mv_v"

echo "gm0_us = $&const.gm0_us"
echo "gm8_us = $&const.gm8_us"
echo "gm15_us = $&const.gm15_us"
echo "gm_ratio = $&const.gm_ratio"
echo "phase_lag_4m_deg = $lag_s"
echo "gain_db = $gain_s"
echo "offset_na = $offset_na_s"
echo "offset_mv = $offset_mv_s"
echo "supply_mv_per_v = $supply_s"
echo "pair_vgs = $pair_vgs_s"
.endc
.end
