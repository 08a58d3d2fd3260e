model buffer_char: the output buffer in unity gain with its 1 pF load, transfer against input level
.include ${header}
.include ${netlist}

Vdd vdd 0 dc {vdd}
Iref iref 0 10u
Ren vdd en 1k

* DAC at code 8, its ibout feeding the buffer as in the top level
Xdac vdd 0 iref en 0 0 0 vdd itune ibref ibout tune_dac
Xdiode itune 0 tail_diode
Vibref ibref 0 0.5

Vin inp 0 dc 0.6
Xbuffer vdd 0 inp out out ibout en miller_buffer
Cload out 0 1p

.control
set wr_singlescale
set wr_vecnames
dc vin 0.3 0.9 0.002
wrdata buffer_dc v(out)
.endc
.end
