* miller_buffer: two-stage amplifier with cascode compensation, unity gain wired outside

.subckt miller_buffer vdd vss inp inn out ibias en

* bias diode and mirrors
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ 10 uA diode, weak-moderate inversion
XM5A s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=35 l=1 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ one tail a side, 12.5 uA each, low VDSsat
XM5B s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=35 l=1 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74
XM7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=280 l=1 nf=40 ad=40.6 as=41.63 pd=290.9 ps=298.08  $ sink 100 uA
XMCS vcb ibias vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 2.5 uA into the cascode bias diode

* input pair
XM1 x inn s1 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06  $ weak inversion, wide for VGS room at fs_cold
XM2 first inp s2 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
* The cascodes carry the pair's current, so their gm equals the pair's and the loop gain
* would flatten near 0 dB above gm/Cc. XRS degenerates the pair to about half its gm while
* the cascodes keep theirs, which holds the gain margin near 10 dB. It sits between the two
* sources, so it carries no DC and costs the tails no headroom.
XRS s1 s2 vss sky130_fd_pr__res_high_po w=1 l=32  $ about 10 kohm, gm R near 2 a side

* cascoded mirror load
XM3A xc x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 0.15 V overdrive for sf_cold headroom
XM3B x vcg xc vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ wide, near weak inversion, so its VSG stays low
XM4A cn x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 0.15 V overdrive for sf_cold headroom
XM4B first vcg cn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ high gm for a low-impedance compensation node

* cascode gate bias
* The cascode gate follows vdd at DC but is held to vss above a few hundred kHz, so the
* compensation node cn stays quiet and the Miller current carries no supply ripple.
XMCB vcb vcb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ VSG well above the cascodes', keeps XM3A and XM4A saturated
XRF vcb vcg vss sky130_fd_pr__res_high_po w=0.35 l=300  $ about 0.28 Mohm; res_xhigh_po would be shorter but loses its temperature coefficient in ngspice
XCF vcg vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ filter corner near 350 kHz with XRF

* second stage
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=0.6 nf=6 ad=10.88 as=14.5 pd=76.74 ps=102.3  $ 8x the load's W/L for 8x its current, so vfirst rests at the load's VSG; L of 0.6 lifts the sf_cold supply rejection floor

* compensation
XCC cn out sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ returned to the cascode node, sets GBW with the pair gm

* enable
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
XMOB ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias gate to vss when off
XMOX x en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ load gate to vdd when off
XMOF first en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second-stage gate to vdd when off
XMOC vcb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode gate to vdd when off

.ends miller_buffer
