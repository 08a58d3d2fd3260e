* Code search shared by the benches: finds the cutoff of all 16 codes, picks the one
* nearest 4 MHz, and leaves the circuit set to it.
* The deck names its sources Vin and Vdd and its code drivers Etune0 to Etune3, as the fixture does.
* Leaves in the const plot: fcs (16 cutoffs, Hz), best, fc_best, step_pct.

* Without a guess at the buffers' first-stage outputs Newton never converges on the whole
* filter and each operating point takes about 1300 iterations of gmin stepping, most of the
* search. With these guesses it takes 20 to 30 at all five corners. The reference buffer's
* first-stage output rests between 0.32 V (sf_cold) and 0.79 V (ff_cold), where 0.40 V suits
* every corner, and the output buffer's at its nfet output device's VGS, 0.56 to 0.63 V.
.nodeset v(xdut.xout.first)=0.6 v(xdut.xref.first)=0.4
.nodeset v(vout)=0.6 v(xdut.vo)=0.6 v(xdut.vref)=0.6 v(xdut.xcore.vx)=0.6
.nodeset v(xdut.itune)=0.57 v(xdut.ibref)=0.6 v(xdut.ibout)=0.6

.control
set target_fc = 4e6
setplot const
let fcs = vector(16)

* The codes are set on the drivers' gains, because alterparam needs a reset each time.
* A direct Newton solution stops within reltol of the one that gmin stepping reaches, which
* moves the cutoffs by up to 0.3 %, so the search tightens reltol and restores the deck's after.
if $?reltol
  set search_reltol = $reltol
else
  set search_reltol = 1e-3
end
option reltol = 1e-6
alter @vin[acmag] = 1
alter @vdd[acmag] = 0
let k = 0
while k < 16
  let bit = k - 2*floor(k/2)
  alter @etune0[gain] = $&bit
  let bit = floor(k/2) - 2*floor(k/4)
  alter @etune1[gain] = $&bit
  let bit = floor(k/4) - 2*floor(k/8)
  alter @etune2[gain] = $&bit
  let bit = floor(k/8)
  alter @etune3[gain] = $&bit

  * gain at 1.2 kHz and the -3 dB crossing, which lies between 2 and 7 MHz at every
  * corner; 125 kHz steps read it within 0.1 % of a fine sweep
  ac lin 97 1k 12Meg
  let search_fc = 0
  meas ac search_g0 find vdb(vout) at=1.2k
  let search_g3 = search_g0 - 3
  meas ac search_fc when vdb(vout)=$&search_g3 fall=1
  if search_fc <= 0
    echo "Error: code $&k has no -3 dB crossing in the search sweep, so no code can be chosen"
    quit 1
  end
  set search_fcv = "$&search_fc"
  destroy all
  setplot const
  let fcs[k] = $search_fcv
  let k = k + 1
end
option reltol = $search_reltol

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
