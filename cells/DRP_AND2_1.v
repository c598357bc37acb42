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

    // Stacks that discharge DYN_T and DYN_F. Every path to ground passes one
    // device of each input pair, so neither conducts while a pair is in the spacer.
    wire pull_t = A_T & B_T;
    wire pull_f = (A_T | A_F) & (B_T | B_F) & (A_F | B_F);

    // A discharged node is recharged only by the precharge, so a risen output
    // stays high until CLK falls, even after its inputs return to the spacer.
    reg fired_t;
    reg fired_f;
    always @* begin
        if (!CLK) begin
            fired_t = 1'b0;
            fired_f = 1'b0;
        end else begin
            if (pull_t)
                fired_t = 1'b1;
            if (pull_f)
                fired_f = 1'b1;
        end
    end

    assign Y_T = fired_t;
    assign Y_F = fired_f;

endmodule

`default_nettype wire
