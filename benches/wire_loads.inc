* Wire loads of the top level's own wiring, as estimates until the top cell is drawn.
* The benches place one instance on the nets of gasket_biquad, so the cell itself holds kit devices only.
.subckt wire_loads vss vref vo vout itune ibref ibout
CWvref vref vss 40f
CWvo vo vss 20f
CWvout vout vss 50f
CWitune itune vss 15f
CWibref ibref vss 15f
CWibout ibout vss 15f
.ends wire_loads
