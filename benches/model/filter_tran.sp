model filter_tran: one tone through the whole filter at one code
.include ${header}
.include ${netlist}
${preamble}
.include ${top}
.include ${root}/benches/fixture.inc
.param vpp=${vpp}
.param freq=${freq}

Vdd vdd 0 {vdd}
Vpins pins 0 {vdd}
Ven en_drive 0 {vdd}
Vin vin_drive 0 dc 0.6 ac 1 sin(0.6 {vpp/2} {freq})
Vmid vmid_drive 0 0.6
Iref iref 0 10u
.nodeset v(xdut.vo)=0.6 v(xdut.xcore.vx)=0.6 v(vout)=0.6

.control
set wr_singlescale
set wr_vecnames
alterparam code = ${code}
reset
tran ${tran}
wrdata ${record} v(vout)
.endc
.end
