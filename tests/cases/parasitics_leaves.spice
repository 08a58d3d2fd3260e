* leaves with known wiring on their ports: the core's vo port 4 fF, the buffer's inp port 3 fF
.subckt biquad_core vdd vss vin vref vo itune
C0 vo vss 4f
C1 vin vss 1f
.ends biquad_core
.subckt miller_buffer vdd vss inp inn out ibias en
C0 inp vss 3f
C1 out vss 5f
C2 inn out 1f
.ends miller_buffer
