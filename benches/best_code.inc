* Code search shared by the benches: sweeps all 16 codes in AC, picks the one whose
* cutoff lies nearest 4 MHz, and leaves the circuit set to it.
* The deck names its sources Vin and Vdd, as the fixture expects.
* Leaves in the const plot: fcs (16 cutoffs, Hz), best, fc_best, step_pct.
.control
set target_fc = 4e6
setplot const
let fcs = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  alter @vin[acmag] = 1
  alter @vdd[acmag] = 0
  ac dec 40 1k 100Meg
  meas ac search_g0 find vdb(vout) at=1.2k
  let search_g3 = search_g0 - 3
  meas ac search_fc when vdb(vout)=$&search_g3 fall=1
  set search_fcv = "$&search_fc"
  destroy all
  setplot const
  let fcs[k] = $search_fcv
  let k = k + 1
end

* nearest cutoff
let best = 0
let k = 1
while k < 16
  if abs(fcs[k] - $target_fc) < abs(fcs[best] - $target_fc)
    let best = k
  end
  let k = k + 1
end
let fc_best = fcs[best]

* largest step between adjacent codes
let step_pct = 0
let k = 1
while k < 16
  let step = abs(fcs[k]/fcs[k-1] - 1)*100
  if step > step_pct
    let step_pct = step
  end
  let k = k + 1
end

alterparam code = $&best
reset
echo "best code: $&best"
.endc
