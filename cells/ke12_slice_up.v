// One TDC slice of the ke12 datapath, drawn upright, for an even slice: stage, tap, sampler and detector.
`timescale 1ns / 1ps
`default_nettype none
module ke12_slice_up (
    input  wire A,
    input  wire T0,
    input  wire T1,
    input  wire STOP,
    output wire TAP,
    output wire BIT,
    input  wire NEXT,
    output wire HOT
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND
`endif
);
    reg Q;

    // T0 and T1 set the stage delay only
    assign TAP = ~A;
    always @(posedge STOP) Q <= TAP;
    assign BIT = Q;
    assign HOT = ~NEXT & BIT;
endmodule
`default_nettype wire
