* miller_buffer: two-stage Miller amplifier, unity gain wired outside

.subckt miller_buffer vdd vss inp inn out ibias en

* bias diode and mirrors
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  ; 10 uA diode, weak-moderate inversion
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=35 l=1 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74  ; tail 12.5 uA, low VDSsat
XM7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=280 l=1 nf=40 ad=40.6 as=41.63 pd=290.9 ps=298.08  ; sink 100 uA, output pole above the unity gain

* input pair
XM1 x inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32  ; weak inversion, gm/ID 24
XM2 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32  ; weak inversion, gm/ID 24

* mirror load
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; 0.15 V overdrive for sf_cold headroom
XM4 first x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; 0.15 V overdrive for sf_cold headroom

* second stage
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74  ; 16x the load's W/L for 16x its current, same VSG; short so the gate cap keeps the pole at first above the unity gain

* compensation
XRZ first comp vss sky130_fd_pr__res_high_po w=1.41 l=40  ; nulling resistor near 9 kohm, several times 1/gm6, zero below the output pole
XCC comp out sky130_fd_pr__cap_mim_m3_1 w=14 l=14  ; Miller cap, sets GBW with the pair gm

* enable
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; inverter
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; inverter
XMOB ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; bias gate to vss when off
XMOX x en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; load gate to vdd when off
XMOF first en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; second-stage gate to vdd when off

.ends miller_buffer
