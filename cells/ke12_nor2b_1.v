// Two-input NOR with its B input inverted, of the ke12 library.
`timescale 1ns / 1ps
`default_nettype none
module ke12_nor2b_1 (
    input  wire A,
    input  wire B_N,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign Y = ~A & B_N;
endmodule
`default_nettype wire
