stability: loop gain of both buffers in their real surroundings, code 8
* The top level closes each buffer's loop inside the cell, so this bench wires the
* blocks as gasket_biquad does and probes each loop at the buffer's inverting input.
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

* loop-gain probes at each buffer's inverting input, read by meas/loop_gain.py
* Each output keeps every load it has in the filter, its own input gate among them.
Vref_probe ref_inn vref dc 0 ac 1
Iref_probe 0 vref dc 0 ac 0
Vout_probe out_inn vout dc 0 ac 0
Iout_probe 0 vout dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

ac dec 50 1k 1G
wrdata loop_ref_voltage.txt v(vref) v(ref_inn)
alter @vref_probe[acmag] = 0
alter @iref_probe[acmag] = 1
ac dec 50 1k 1G
wrdata loop_ref_current.txt i(vref_probe)

alter @iref_probe[acmag] = 0
alter @vout_probe[acmag] = 1
ac dec 50 1k 1G
wrdata loop_out_voltage.txt v(vout) v(out_inn)
alter @vout_probe[acmag] = 0
alter @iout_probe[acmag] = 1
ac dec 50 1k 1G
wrdata loop_out_current.txt i(vout_probe)
.endc
.end
