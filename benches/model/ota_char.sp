model ota_char: one ota_ls biased as in the core, at codes 0, 8 and 15
.include ${header}
.include ${netlist}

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

* DAC into the core's tail diode, its current read in Vitune
Xdac vdd 0 iref en tune0 tune1 tune2 tune3 itune_dac ibref ibout tune_dac
Vitune itune_dac itune 0
Xdiode itune 0 tail_diode
Vibref ibref 0 0.5
Vibout ibout 0 0.5

* inputs as common mode plus difference, each input current read in its own source
Vcm cm 0 dc 0.6
Vd dif 0 dc 0
Einp inp_drive cm dif 0 0.5
Einn inn_drive cm dif 0 -0.5
Vinp inp_drive inp dc 0 ac 0
Vinn inn_drive inn dc 0 ac 0
Vout out 0 dc 0.6 ac 0
Xota vdd 0 inp inn out itune ota_ls

* second copy for noise, into a noiseless 1 mS load about 0.6 V
Vnp inp2 0 dc 0.6 ac 1
Vnn inn2 0 dc 0.6
Vnref nref 0 0.6
Xota2 vdd 0 inp2 inn2 out2 itune ota_ls
Gload out2 nref out2 nref 1m

.control
set wr_singlescale
set wr_vecnames
foreach code 0 8 15
  alterparam code = $code
  reset

  * bias
  op
  let itail = 4*i(vitune)
  let vtail = v(itune)
  wrdata bias_$code itail vtail

  * transfer against difference, and against the output level
  dc vd -0.2 0.2 0.002
  wrdata dif_$code i(vout)
  dc vout 0.3 0.9 0.01
  wrdata outdc_$code i(vout)

  * gm at 1 kHz and 4 MHz, from the difference source
  alter @vd[acmag] = 1
  ac lin 1 1k 1k
  wrdata gm_low_$code i(vout)
  ac lin 1 4Meg 4Meg
  wrdata gm_4m_$code i(vout)
  alter @vd[acmag] = 0

  * input admittance at 1 MHz, output admittance at 1 kHz and 1 MHz
  alter @vinp[acmag] = 1
  ac lin 1 1Meg 1Meg
  wrdata yinp_$code i(vinp)
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 1
  ac lin 1 1Meg 1Meg
  wrdata yinn_$code i(vinn)
  alter @vinn[acmag] = 0
  alter @vcm[acmag] = 1
  ac lin 1 1Meg 1Meg
  wrdata ycmp_$code i(vinp)
  wrdata ycmn_$code i(vinn)
  alter @vcm[acmag] = 0
  alter @vout[acmag] = 1
  ac lin 1 1k 1k
  wrdata yout_low_$code i(vout)
  ac lin 1 1Meg 1Meg
  wrdata yout_$code i(vout)
  alter @vout[acmag] = 0

  * input-referred noise at 10 kHz and 1 MHz, alone so that its plot is noise1
  destroy all
  noise v(out2) vnp lin 2 10k 1Meg
  setplot noise1
  wrdata noise_$code inoise_spectrum
  destroy all
  setplot const
end

* common mode at code 8, with the difference at +5 mV and -5 mV
alterparam code = 8
reset
alter vd dc = 0.005
dc vcm 0.3 0.9 0.01
wrdata cm_plus i(vout)
alter vd dc = -0.005
dc vcm 0.3 0.9 0.01
wrdata cm_minus i(vout)

* output compliance at code 8, sourcing and sinking 50 mV worth of current
alter vcm dc = 0.6
alter vd dc = 0.05
dc vout 0 ${vdd} 0.01
wrdata comp_source i(vout)
alter vd dc = -0.05
dc vout 0 ${vdd} 0.01
wrdata comp_sink i(vout)
.endc
.end
