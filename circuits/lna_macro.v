// Wideband common-gate LNA macro with its output buffer, placed as a black box.
(* blackbox *)
module lna_macro (
    input  wire rf_in,   // to Cin, from the off-macro input network
    inout  wire src,     // to Lin
    inout  wire pk,      // to Lpk
    output wire out,
    inout  wire iref,    // 50 uA sunk into the macro
    input  wire g3,
    input  wire g2,
    input  wire g1,
    input  wire g0,
    input  wire a2,
    input  wire a1,
    input  wire a0,
    input  wire pd,
    inout  wire vdd,
    inout  wire vss
);
endmodule
