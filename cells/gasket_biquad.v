// Blackbox of the gasket_biquad macro for a digital flow, with the pins of its LEF abstract.
// vin, vout, vmid and iref are analog; en and tune0..tune3 are static 1.2 V logic levels.
(* blackbox *)
module gasket_biquad (
`ifdef USE_POWER_PINS
    inout  vdd,
    inout  vss,
`endif
    input  vin,
    output vout,
    input  vmid,
    input  iref,
    input  en,
    input  tune0,
    input  tune1,
    input  tune2,
    input  tune3
);
endmodule
