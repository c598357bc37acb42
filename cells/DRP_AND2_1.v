// DRP_AND2_1 function

`timescale 1ns / 1ps
`default_nettype none

module DRP_AND2_1 (
    input  wire A_T,
    input  wire A_F,
    input  wire B_T,
    input  wire B_F,
    input  wire CLK,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire Y_T,
    output wire Y_F
);

    // Every path to ground passes one device of each input pair, so an
    // output rises only once both pairs have left the spacer.
    assign Y_T = CLK & A_T & B_T;
    assign Y_F = CLK & (A_T | A_F) & (B_T | B_F) & (A_F | B_F);

endmodule

`default_nettype wire
