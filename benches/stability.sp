stability: loop gain of both buffers in their real surroundings, code 8
* The top level closes each buffer's loop inside the cell, so this bench wires the
* blocks as gasket_biquad does and opens each loop at the buffer's inverting input.
.param code=8
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

Vdd vdd 0 {vdd}
Vtune0 tune0_drive 0 {vdd*bit0}
Vtune1 tune1_drive 0 {vdd*bit1}
Vtune2 tune2_drive 0 {vdd*bit2}
Vtune3 tune3_drive 0 {vdd*bit3}
Rtune0 tune0_drive tune0 1k
Rtune1 tune1_drive tune1 1k
Rtune2 tune2_drive tune2 1k
Rtune3 tune3_drive tune3 1k
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vin vin_drive 0 0.6
Rsource vin_drive vin 1k
Vmid vmid_drive 0 0.6
Rmid vmid_drive vmid 10k
Iref iref 0 10u

* blocks as in gasket_biquad
Xdac vdd 0 iref en tune0 tune1 tune2 tune3 itune ibref ibout tune_dac
XCmid1 vmid 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCmid2 vmid 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCmid3 vmid 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCmid4 vmid 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xref vdd 0 vmid ref_inn vref ibref en ref_buffer
Xcore vdd 0 vin vref vo itune biquad_core
Xout vdd 0 vo out_inn vout ibout en miller_buffer
.include benches/wire_loads.inc
Xwires 0 vref vo vout itune ibref ibout wire_loads
Cload vout 0 1p

* loop-gain probes: DC closed through L, AC injected through C
Lref vref ref_inn 1G
Cref ref_inject ref_inn 1
Vref_probe ref_inject 0 dc 0 ac 1
Lout vout out_inn 1G
Cout out_inject out_inn 1
Vout_probe out_inject 0 dc 0 ac 0

.control
ac dec 50 1k 1G
let loop_ref = -v(vref)/v(ref_inn)
let loop_ref_db = db(loop_ref)
let loop_ref_deg = 180/pi*cph(loop_ref)
meas ac ref_unity when loop_ref_db=0 fall=1
meas ac ref_phase find loop_ref_deg at=ref_unity
let pm_ref = 180 + ref_phase
echo "pm_ref_deg = $&pm_ref"

alter @vref_probe[acmag] = 0
alter @vout_probe[acmag] = 1
ac dec 50 1k 1G
let loop_out = -v(vout)/v(out_inn)
let loop_out_db = db(loop_out)
let loop_out_deg = 180/pi*cph(loop_out)
meas ac out_unity when loop_out_db=0 fall=1
meas ac out_phase find loop_out_deg at=out_unity
let pm_out = 180 + out_phase
echo "pm_out_deg = $&pm_out"
.endc
.end
