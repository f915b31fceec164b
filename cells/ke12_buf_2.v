// Buffer of twice the unit drive, of the ke12 library.
`timescale 1ns / 1ps
`default_nettype none
module ke12_buf_2 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign X = A;
endmodule
`default_nettype wire
