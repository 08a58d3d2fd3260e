best_code: RC low-pass whose cutoff is 3 MHz times 1.05 to the code
.param fbase=3Meg
.param code=8
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

Vdd vdd 0 1.2
Vpins pins 0 1.2
Vin vin 0 dc 0.6 ac 1
Etune0 tune0 0 pins 0 {bit0}
Etune1 tune1 0 pins 0 {bit1}
Etune2 tune2 0 pins 0 {bit2}
Etune3 tune3 0 pins 0 {bit3}

* the code as a count, and a conductance that grows by 5 % a code
Bcount count 0 V = (v(tune0) + 2*v(tune1) + 4*v(tune2) + 8*v(tune3))/1.2
Bg vin vout I = {2*pi*fbase*1p}*exp(0.0487901642*v(count))*(v(vin) - v(vout))
C1 vout 0 1p

.include SEARCH

.control
echo "best = $&const.best"
echo "fc_best = $&const.fc_best"
echo "step_pct = $&const.step_pct"
let k = 0
while k < 16
  let value = const.fcs[k]
  echo "fcs $&k = $&value"
  let k = k + 1
end

* the circuit as the search leaves it
ac lin 97 1k 12Meg
meas ac left_g0 find vdb(vout) at=1.2k
let left_g3 = left_g0 - 3
meas ac left_fc when vdb(vout)=$&left_g3 fall=1
echo "left_fc = $&left_fc"
.endc
.end
