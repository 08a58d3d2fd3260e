* ibias of a buffer fed as tune_dac feeds it: the reference diode, one output copy and its enable switch
* The devices repeat tune_dac's lines (tests/test_buffer_bias.py holds them to it), with
* enb low as it is with en high. Above about 15 MHz the copy's drain and overlap
* capacitance carries the supply onto ibias, which an ideal source would hide.
.subckt dac_bias vdd vss ibias
Iref iref vss 10u
XMREF iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=102 l=8 nf=51 ad=15.08 as=15.08 pd=119.2 ps=119.2
XMIBO sout iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=102 l=8 nf=51 ad=15.08 as=15.08 pd=119.2 ps=119.2
XMSBO ibias vss sout vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dac_bias
