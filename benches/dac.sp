dac: itune at every code, the tuning DAC alone into the tail diode and the buffers' bias diodes

Vdd vdd 0 {vdd}
Vpins pins 0 {vdd}
Ven en_drive 0 {vdd}
Iref iref 0 10u

* code bits
.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

* static pins through 1 kohm
Etune0 tune0_drive 0 pins 0 {bit0}
Etune1 tune1_drive 0 pins 0 {bit1}
Etune2 tune2_drive 0 pins 0 {bit2}
Etune3 tune3_drive 0 pins 0 {bit3}
Rtune0 tune0_drive tune0 1k
Rtune1 tune1_drive tune1 1k
Rtune2 tune2_drive tune2 1k
Rtune3 tune3_drive tune3 1k
Ren en_drive en 1k

Xdac vdd 0 iref en tune0 tune1 tune2 tune3 itune ibref ibout tune_dac

* loads
* The diodes are repeated from cells/tail_diode.spice (XTD) and cells/miller_buffer.spice (XMB)
* because a bench cell with no layout makes signoff judge the row on the schematic;
* tests/test_dac_bench.py holds them to their cells.
Vitune itune itune_load 0
XTD itune_load itune_load 0 0 sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMBR ibref ibref 0 0 sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XMBO ibout ibout 0 0 sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

.control
setplot const
let itune = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  set current = "$&i(vitune)"
  destroy all
  setplot const
  let itune[k] = $current
  let k = k + 1
end

* largest relative step and monotonicity
let step_pct = 0
let monotonic = 1
let k = 1
while k < 16
  let step = abs(itune[k]/itune[k-1] - 1)*100
  if step > step_pct
    let step_pct = step
  end
  if itune[k] <= itune[k-1]
    let monotonic = 0
  end
  let k = k + 1
end
let itune0_ua = itune[0]*1e6
let itune15_ua = itune[15]*1e6
echo "step_pct = $&step_pct"
echo "itune0_ua = $&itune0_ua"
echo "itune15_ua = $&itune15_ua"
echo "monotonic = $&monotonic"
.endc
.end
