// Inverting delay stage with two trim bits, of the ke12 library.
`timescale 1ns / 1ps
`default_nettype none
module ke12_dlytrim_1 (
    input  wire A,
    input  wire T0,
    input  wire T1,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    // T0 and T1 set the delay only
    assign Y = ~A;
endmodule
`default_nettype wire
