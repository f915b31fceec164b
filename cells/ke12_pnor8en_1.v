// Pseudo-NMOS eight-input NOR with enable, the ROM column of the ke12 library.
`timescale 1ns / 1ps
`default_nettype none
module ke12_pnor8en_1 (
    input  wire A0,
    input  wire A1,
    input  wire A2,
    input  wire A3,
    input  wire A4,
    input  wire A5,
    input  wire A6,
    input  wire A7,
    input  wire EN,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign Y = EN & ~(A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7);
endmodule
`default_nettype wire
