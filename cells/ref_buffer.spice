* ref_buffer: miller_buffer's topology with its second stage sized for the core's two vref gates

.subckt ref_buffer vdd vss inp inn out ibias en

* bias diode and mirrors
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ 10 uA diode, weak-moderate inversion
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=35 l=1 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ tail 12.5 uA, low VDSsat
XM7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=63 l=1 nf=9 ad=10.15 as=10.15 pd=72.9 ps=72.9  $ sink 22.5 uA; a stronger second stage rings against the load (5.6 dB of peaking at 100 uA), a weaker one loses phase margin hot at fs
XMCS vcb ibias vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 2.5 uA into the cascode bias diode

* input pair
XM1 x inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32  $ weak inversion, gm/ID 24
XM2 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32  $ weak inversion, gm/ID 24

* cascoded mirror load
XM3A xc x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 0.15 V overdrive for sf_cold headroom
XM3B x vcg xc vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ wide, near weak inversion, so its VSG stays low
XM4A cn x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 0.15 V overdrive for sf_cold headroom
XM4B first vcg cn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ high gm for a low-impedance compensation node

* cascode gate bias
* The cascode gate follows vdd at DC but is held to vss above a few hundred kHz, so the
* compensation node cn stays quiet and the Miller current carries no supply ripple.
XMCB vcb vcb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ VSG well above the cascodes', keeps XM3A and XM4A saturated
XRF vcb vcg vss sky130_fd_pr__res_high_po w=0.35 l=300  $ about 0.28 Mohm; res_xhigh_po would be shorter but loses its temperature coefficient in ngspice
XCF vcg vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ filter corner near 350 kHz with XRF

* second stage
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 nf=3 ad=0.696 as=0.696 pd=5.96 ps=5.96  $ current density that holds first level with x at every corner; shortest L, as each 30 fF on first costs about 4 dB of gain margin

* compensation
XCC cn out sky130_fd_pr__cap_mim_m3_1 w=48 l=48  $ returned to the cascode node; large against the load, which damps the second stage (17 um peaks by 6.5 dB), GBW near 5 MHz

* vref damping
XCL out vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48  $ 4.6 pF holds the gain margin near 14 dB with the wiring on first, and vref low in impedance to 1 GHz

* enable
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
XMOB ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias gate to vss when off
XMOX x en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ load gate to vdd when off
XMOF first en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second-stage gate to vdd when off
XMOC vcb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode gate to vdd when off

.ends ref_buffer
