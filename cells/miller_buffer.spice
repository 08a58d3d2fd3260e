* miller_buffer: folded-cascode first stage, nfet output stage, Miller compensation; unity gain wired outside

.subckt miller_buffer vdd vss inp inn out ibias en

* bias diode and its filtered copies
* The DAC's output device carries the supply onto ibias above about 15 MHz, so every copy
* takes its gate from vbn, which XRB and XCB hold to vss above about 2 MHz.
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ 10 uA diode
XRB ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=100  $ about 95 kohm
XCB vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF
XM5A tail vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9  $ twice XMB's W/L, 18 uA at tt
XM5B tail vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
XMCS vcb vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 2.5 uA into the cascode bias diode
XMPS vpd vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ 10 uA into the pfet bias diode

* input pair
XM1 f1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=153.6 l=1 nf=16 ad=22.272 as=25.056 pd=158.24 ps=178.02  $ weak inversion, 18 uA a side for its noise
XM2 f2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=153.6 l=1 nf=16 ad=22.272 as=25.056 pd=158.24 ps=178.02

* folding sources and cascodes
* Both drains of the pair sit on folding nodes that follow vdd alike, so the supply
* reaches the pair as common mode only. The sources take vpb, which follows vdd, so they
* inject the supply as common mode too, and the nfet mirror cancels it.
XMF1 f1 vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94  $ 25 uA at about 0.3 V overdrive, for low noise
XMF2 f2 vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
XMC1 y vcg f1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 6 uA, near weak inversion
XMC2 first vcg f2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* The mirror is sized so that y rests within about 50 mV of first, which XM6's VGS sets, so
* both sides of the mirror see nearly the same drain voltage at every corner.
XMN1 y y vss vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.5 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96  $ 6 uA
XMN2 first y vss vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.5 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96

* cascode gate bias
* The cascode gate follows vdd at DC and is held to vss above a few hundred kHz.
XMCB vcb vcb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ VSG above the cascodes', keeps the folding sources saturated
XRF vcb vcg vss sky130_fd_pr__res_high_po w=0.35 l=300  $ about 0.28 Mohm
XCF vcg vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ corner near 350 kHz with XRF

* second stage: nfet driver against a pfet source whose gate follows vdd
* first is referred to vss, so the supply reaches the output only through the load's
* drain capacitance, about 30 dB down into 1 pF.
XM6 out first vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ 94 uA at tt, first near 0.59 V
XM7 out vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=46 l=1 nf=8 ad=6.67 as=8.3375 pd=48.32 ps=60.4  $ ten times XMPD
XMPD vpd vpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.6 l=1 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ 10 uA diode, about 0.3 V overdrive
* vpb is filtered to vdd, so the loads' VSG carries neither the supply nor the bias line's ripple.
XRP vpd vpb vss sky130_fd_pr__res_high_po w=0.35 l=100  $ about 95 kohm
XCP vpb vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF

* compensation
* Miller from first to out: neither node follows the supply, so the capacitor carries none.
* In unity gain out also carries XM1's gate, about 0.6 pF beside the 1 pF load and its wiring.
XRZ first cz vss sky130_fd_pr__res_high_po w=1 l=3  $ about 0.9 kohm, moves the zero into the left half plane
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ 1.57 pF against 1.6 pF on out, crossover near 30 MHz

* enable
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
XMOB ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias gate to vss when off
XMOF first enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output device gate to vss when off
XMOP vpb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ load and folding gates to vdd when off
XMOC vcb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode gate to vdd when off

.ends miller_buffer
