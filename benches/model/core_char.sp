model core_char: transconductance of the drawn core's OTAs in place, at codes 0, 8 and 15
.include ${header}
.include ${netlist}
.include ${probe}

.param code=8
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

Vdd vdd 0 dc {vdd}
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

Xdac vdd 0 iref en tune0 tune1 tune2 tune3 itune ibref ibout tune_dac
Vibref ibref 0 0.5
Vibout ibout 0 0.5

* every core node held at the 0.6 V common mode; i(vvx) and i(vvo) are the currents that the core drives in
Vvin vin 0 dc 0.6 ac 0
Vvref vref 0 dc 0.6 ac 0
Vvx vx 0 dc 0.6 ac 0
Vvo vo 0 dc 0.6 ac 0
Xcore vdd 0 vin vref vo itune vx biquad_core_probe

.control
set wr_singlescale
set wr_vecnames
foreach code 0 8 15
  alterparam code = $code
  reset

  * OTA1 and OTA2 together, from each input into vx
  alter @vvin[acmag] = 1
  ac dec 20 1k 13Meg
  wrdata pair_inp_$code i(vvx)
  alter @vvin[acmag] = 0
  alter @vvo[acmag] = 1
  ac dec 20 1k 13Meg
  wrdata pair_inn_$code i(vvx)
  alter @vvo[acmag] = 0

  * OTA3, from each input into vo
  alter @vvx[acmag] = 1
  ac dec 20 1k 13Meg
  wrdata ota3_inp_$code i(vvo)
  alter @vvx[acmag] = 0
  alter @vvref[acmag] = 1
  ac dec 20 1k 13Meg
  wrdata ota3_inn_$code i(vvo)
  alter @vvref[acmag] = 0
  destroy all
end
.endc
.end
