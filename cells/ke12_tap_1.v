// Well and substrate tap of the ke12 library; it has no logic.
`timescale 1ns / 1ps
`default_nettype none
module ke12_tap_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule
`default_nettype wire
