// Rising-edge flip-flop with both outputs, of the ke12 library.
`timescale 1ns / 1ps
`default_nettype none
module ke12_dff_1 (
    input  wire CLK,
    input  wire D,
    output reg  Q,
    output wire Q_N
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    always @(posedge CLK) Q <= D;
    assign Q_N = ~Q;
endmodule
`default_nettype wire
