q_fit: series RLC low-pass of known Q, f0 near 1.59 MHz
.param q_set=0.8
V1 in 0 dc 0 ac 1
R1 in a {100/q_set}
L1 a vout 10u
C1 vout 0 1n

.control
ac dec 200 1k 100Meg
meas ac g1k find vdb(vout) at=1.2k
let g3 = g1k - 3
meas ac fc when vdb(vout)=g3 fall=1
set fcv = "$&fc"
setplot const
let fc_best = $fcv
setplot ac1
.endc
.include QFIT

.control
echo "q = $&q"
.endc
.end
