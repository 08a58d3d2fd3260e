loop_probe: two-stage transconductance loop in unity gain with a gate load on the far side of the cut
* T(s) = gm1 gm2 Rm/(1 + s Rm Cm) / (1/Ra + 1/Rb + s (Ca + Cb)), with Cb and Rb on the driven side
G1 m 0 b 0 1m
Rm m 0 100k
Cm m 0 159p
G2 0 a m 0 1m
Ra a 0 10k
Ca a 0 1p
Rb b 0 1Meg
Cb b 0 0.5p

* probe between the driving node a and the driven node b
Vprobe b a dc 0 ac 1
Iprobe 0 a dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1k 1G
wrdata loop_voltage.txt v(a) v(b)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1k 1G
wrdata loop_current.txt i(vprobe)
.endc
.end
