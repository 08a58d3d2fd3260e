# LEF abstract of the gasket_biquad macro: pins from the top cell's labels, the rest as obstruction
# Run by make lef: magic -dnull -noconsole -rcfile <kit magicrc> layout/lef.tcl
gds read build/layout/gasket_biquad.gds
load gasket_biquad
select top cell
port makeall

foreach {name class use} {
    vin input analog  vmid input analog  iref input analog  vout output analog
    en input signal  tune0 input signal  tune1 input signal  tune2 input signal  tune3 input signal
    vdd inout power  vss inout ground
} {
    findlabel $name
    port class $class
    port use $use
}

lef write build/lef/gasket_biquad.lef -hide

# every pin must be in the abstract
set lef [open build/lef/gasket_biquad.lef]
set text [read $lef]
close $lef
foreach name {vin vmid iref vout en tune0 tune1 tune2 tune3 vdd vss} {
    if {![regexp "PIN $name\n" $text]} {
        puts stderr "lef: no pin $name in build/lef/gasket_biquad.lef"
        exit 1
    }
}
quit -noprompt
