refbuf: reference buffer with the core's two vref gates, loop gain, peaking and supply current

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* ibias comes from the bench, so idd_ua is what the buffer draws from vdd besides it
Ibias 0 ibias 10u

* vmid as at the top level: 0.6 V through 10 kohm onto Cmid
Vmid vmid_drive 0 dc 0.6 ac 0
Rmid vmid_drive vmid 10k
XCmid1 vmid 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCmid2 vmid 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCmid3 vmid 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCmid4 vmid 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28

Xref vdd 0 vmid ref_inn vref ibias en ref_buffer

* vref gates of the core: the input pairs of OTA3 (vref on inn) and OTA4 (vref on inp)
* The devices are repeated from ota_ls, and tests/test_refbuf_bench.py holds them to it.
* The other gate sits on vx, which C1 holds still above the cutoff. The drains go to a
* supply of their own, since the mirror inputs that they feed in the core are low impedance.
* Each tail carries four units at the code-8 current at tt (5.3 uA each), and holds the
* OTA's tail capacitors, which ground the far side of each vref gate above a few MHz.
Vpair pair_vdd 0 {vdd}
Vx vx 0 0.6
XOTA3_XINA pair_vdd vx tail3 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XOTA3_XINB pair_vdd vref tail3 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Itail3 tail3 0 21.2u
XOTA3_XCT1 tail3 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XOTA3_XCT2 tail3 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XOTA4_XINA pair_vdd vref tail4 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XOTA4_XINB pair_vdd vx tail4 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Itail4 tail4 0 21.2u
XOTA4_XCT1 tail4 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XOTA4_XCT2 tail4 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* vref wiring, as in benches/wire_loads.inc
Cwire vref 0 78f

* loop-gain probe at the inverting input (meas/loop_gain.py), which keeps the buffer's own
* input gate on vref as a load
Vprobe ref_inn vref dc 0 ac 1
Iprobe 0 vref dc 0 ac 0

.control
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"

* loop gain
set wr_singlescale
set wr_vecnames
ac dec 100 1k 1G
wrdata loop_voltage.txt v(vref) v(ref_inn)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1k 1G
wrdata loop_current.txt i(vprobe)

* closed loop, driven from vmid
alter @iprobe[acmag] = 0
alter @vmid[acmag] = 1
ac dec 100 1k 1G
let closed_db = db(v(vref)/v(vmid))
meas ac closed_low find closed_db at=1k
meas ac closed_max max closed_db from=1Meg to=1G
let peaking_db = closed_max - closed_low
echo "peaking_db = $&peaking_db"
.endc
.end
