* Wire loads of the top level's own wiring, for the benches that simulate the drawn leaves under the
* schematic top level. Each is the whole extraction's wiring on the net less what the leaves'
* extractions already hold on it (make parasitics, meas/parasitics.py, on the layouts of a945d93).
* The benches place one instance on the nets of gasket_biquad, so the cell itself holds kit devices only.
.subckt wire_loads vss vref vo vout itune ibref ibout
CWvref vref vss 78f
CWvo vo vss 67f
CWvout vout vss 21f
CWitune itune vss 37f
CWibref ibref vss 15f
CWibout ibout vss 24f
.ends wire_loads
