// Inverter of four times the unit drive, of the ke12 library.
`timescale 1ns / 1ps
`default_nettype none
module ke12_inv_4 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign Y = ~A;
endmodule
`default_nettype wire
