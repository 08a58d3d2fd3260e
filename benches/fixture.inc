* Bench surroundings of gasket_biquad with the top level's wire loads, for the decks that
* simulate the drawn leaves under the schematic top level (signoff/biquad.toml).
.include benches/surroundings.inc

* the top level's own wiring on its inner nets
.include benches/wire_loads.inc
Xwires 0 xdut.vref xdut.vo vout xdut.itune xdut.ibref xdut.ibout wire_loads
