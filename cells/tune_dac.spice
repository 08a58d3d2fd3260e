* gasket-biquad tuning DAC and bias distribution

.subckt tune_dac vdd vss iref en tune0 tune1 tune2 tune3 itune ibref ibout

* enable buffer
* Logic devices are long for low leakage with enable low: at 1/0.35 um each lvt pfet of an
* inverter with its output low leaked 0.2 uA at ff and 70 C, over the power-down budget.
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMEDP end enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEDN end enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode
XMREF iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=102 l=8 nf=51 ad=15.08 as=15.08 pd=119.2 ps=119.2 $ 10 uA; 1.25 times the unit width per uA, so every DAC current is 0.8 of the reference

* bias bus gating
* With en low the bus is cut from the diode and pulled to vdd, so every output stops while the diode keeps the bench's current.
XMPGN iref end pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPGP iref enb pbias vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPUP pbias end vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTOFF itune enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the tail gates at vss, so the OTA tails do not leak when hot

* code buffers
XMC0P codeb0 tune0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC0N codeb0 tune0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0P code0 codeb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0N code0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC1P codeb1 tune1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1N codeb1 tune1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1P code1 codeb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1N code1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC2P codeb2 tune2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2N codeb2 tune2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2P code2 codeb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2N code2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC3P codeb3 tune3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3N codeb3 tune3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3P code3 codeb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3N code3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* base source
* The diode sets about 0.095 uA per um of width at tt, so one 2.8 um unit is 0.27 uA and the
* base of 13 units is 3.4 uA (r = 1/13). Code 6 then gives 5.0 uA, the tt cutoff of 4 MHz.
XMBASE base pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36.4 l=8 nf=13 ad=5.684 as=5.684 pd=43.26 ps=43.26 $ 13 units, sigma 0.5%
XMSBASE itune enb base vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same stack as the code switches

* binary sources, one unit is one LSB
XMU0 bit0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.27 uA, sigma near 2% per unit
XMU1A bit1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU1B bit1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU2A bit2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU2B bit2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU2C bit2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU2D bit2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU3A bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU3B bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU3C bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU3D bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU3E bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU3F bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU3G bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMU3H bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18

* steering switches
XMS0O itune codeb0 bit0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ saturated at low itune, acts as cascode
XMS0D vss code0 bit0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1O itune codeb1 bit1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1D vss code1 bit1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2O itune codeb2 bit2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2D vss code2 bit2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3O itune codeb3 bit3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3D vss code3 bit3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer biases
XMIBR sref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=102 l=8 nf=51 ad=15.08 as=15.08 pd=119.2 ps=119.2 $ 1:1 copy of the diode
XMSBR ibref enb sref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIBO sout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=102 l=8 nf=51 ad=15.08 as=15.08 pd=119.2 ps=119.2 $ 1:1 copy of the diode
XMSBO ibout enb sout vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends tune_dac
