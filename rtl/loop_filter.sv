`timescale 1ns / 1ps

// Integral path accumulator of the bang-bang loop, with 6 integer and 10 fraction bits of fine
// code. Once per reference cycle it moves by 1 << shift fraction LSBs against the detector's
// decision (down when the feedback clock was early), with one shift for acquisition and one for
// tracking. The integer part stays within 0 to 62 so that the modulator's carry always fits the
// 6-bit fine code.
module loop_filter (
    input  logic        clk,
    input  logic        rst,
    input  logic        early,
    input  logic        acq,
    input  logic [3:0]  shift_trk,
    input  logic [3:0]  shift_acq,
    input  logic [5:0]  preset,
    output logic [5:0]  next_whole,
    output logic [9:0]  next_fraction
);

    localparam logic [5:0]  WholeMax = 6'd62;
    localparam logic [15:0] Ceiling  = {WholeMax, 10'h3ff};

    logic [15:0] level;
    logic [15:0] step;
    logic [15:0] lowered;
    logic [16:0] raised;
    logic [5:0]  start;
    logic [15:0] next;

    // step by gear
    assign step = 16'd1 << (acq ? shift_acq : shift_trk);

    // clamped update
    assign lowered = level - step;
    assign raised  = {1'b0, level} + {1'b0, step};
    assign next    = rst   ? {start, 10'd0}
                   : early ? ((level < step) ? 16'd0 : lowered)
                   : ((raised > {1'b0, Ceiling}) ? Ceiling : raised[15:0]);

    assign start = (preset > WholeMax) ? WholeMax : preset;

    always_ff @(posedge clk) begin
        level <= next;
    end

    // the modulator takes the value being loaded, to save a cycle of loop delay
    assign next_whole    = next[15:10];
    assign next_fraction = next[9:0];

endmodule
