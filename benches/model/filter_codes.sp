model filter_codes: response of the whole filter at every code
.include ${header}
.include ${netlist}
${preamble}
.include ${top}
.include ${root}/benches/fixture.inc

Vdd vdd 0 {vdd}
Vpins pins 0 {vdd}
Ven en_drive 0 {vdd}
Vin vin_drive 0 dc 0.6 ac 1
Vmid vmid_drive 0 0.6
Iref iref 0 10u
.nodeset v(xdut.vo)=0.6 v(xdut.xcore.vx)=0.6 v(vout)=0.6

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  wrdata op_$code v(xdut.vo) v(xdut.xcore.vx) v(vout)
  ac dec 100 1k 100Meg
  let gain_db = vdb(vout)
  wrdata response_$code gain_db
  destroy all
end
.endc
.end
