* Symmetrical OTA with level-shifted mirrors, current out of out = gm (inp - inn)
.subckt ota_ls vdd vss inp inn out ntail

* tail, four units of the core's tail array
XT1 ns ntail vss vss sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ 300 um2 unit, 5 uA, weak inversion for low vdsat
XT2 ns ntail vss vss sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6
XT3 ns ntail vss vss sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6
XT4 ns ntail vss vss sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* input pair
XINA da inp ns vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ wide and short for VGS headroom at fs_cold; l=0.5 gains nothing, the lvt threshold rises at short L
XINB db inn ns vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* The pair's gate-to-source capacitance couples one input to the other through ns, about
* -40 dB from vin to vo above 30 MHz in OTA1 and OTA2. A capacitor on ns holds it still.
XCT1 ns vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ two bypass units, about 1 pF, -45 dB of feedthrough
XCT2 ns vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* pfet mirror A
XRAI1 vdd sai1 vdd sky130_fd_pr__res_high_po w=1 l=43  $ 0.07 V degeneration at 5 uA, all that 1.1 V at sf_cold leaves
XMAI1 da gpa sai1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 5 uA unit in weak inversion, short for a low VSG at sf_cold, area kept for matching
XRAI2 vdd sai2 vdd sky130_fd_pr__res_high_po w=1 l=43
XMAI2 da gpa sai2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRAO1 vdd sao1 vdd sky130_fd_pr__res_high_po w=1 l=43
XMAO1 xa gpa sao1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRAO2 vdd sao2 vdd sky130_fd_pr__res_high_po w=1 l=43
XMAO2 xa gpa sao2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XSA gpa gpa da vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ level shifter, subthreshold
XBA da vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ shifter bias in
XKA gpa ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ shifter bias out, tail copy at 1/10
XCA da gpa sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ bypass, several times the gate cap
XCASA out vcp xa vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ cascode for output gain

* pfet mirror B
XRBI1 vdd sbi1 vdd sky130_fd_pr__res_high_po w=1 l=43
XMBI1 db gpb sbi1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRBI2 vdd sbi2 vdd sky130_fd_pr__res_high_po w=1 l=43
XMBI2 db gpb sbi2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRBO1 vdd sbo1 vdd sky130_fd_pr__res_high_po w=1 l=43
XMBO1 xb gpb sbo1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRBO2 vdd sbo2 vdd sky130_fd_pr__res_high_po w=1 l=43
XMBO2 xb gpb sbo2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XSB gpb gpb db vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBB db vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XKB gpb ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCB db gpb sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCASB dn vcp xb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* nfet mirror
XNI1 dn gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 5 uA unit, W/L of 1.25 keeps the ratio flat over the signal current
XNI2 dn gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNO1 xn gn vss vss sky130_fd_pr__nfet_01v8 w=2.465 l=2 ad=0.71485 as=0.71485 pd=5.51 ps=5.51  $ 1.4 % narrow: the B cascode drain sits 0.3 V under the A one, so the B mirror copies high
XNO2 xn gn vss vss sky130_fd_pr__nfet_01v8 w=2.465 l=2 ad=0.71485 as=0.71485 pd=5.51 ps=5.51
XSN gn gn dn vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ level shifter, deep subthreshold, lifts the nfet mirror input VDS
XBN gn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ shifter bias in
XKN dn ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ shifter bias out
XCN dn gn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCASN out vcn xn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ lvt cascode, leaves the gate bias source room at ss_hot

* bias
XKP vbp ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ source bias diode, W/L of 4 keeps every bias source (XBC too) out of triode at ss_hot
XKC vcp ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCPD vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pfet cascode gate, sets the mirror output VSD near its input's
XBC vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCND vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt like the cascode, so it tracks it; sets the nfet mirror output VDS near its input's
.ends ota_ls
