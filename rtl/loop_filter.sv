`timescale 1ns / 1ps

// Integral path accumulator of the bang-bang loop, with 6 integer and 10 fraction bits of fine
// code. Once per reference cycle it moves by 1 << shift fraction LSBs against the detector's
// decision (down when the feedback clock was early). The integer part stays within k to 62 - k,
// so that neither the modulator's carry nor the acquisition step of k LSB takes the fine code
// past 0 or 63. A load sets the accumulator, within the clamp, to the search's result or a drift hop.
module loop_filter (
    input  logic        clk,
    input  logic        rst,
    input  logic        early,
    input  logic [3:0]  shift,
    input  logic [1:0]  k,
    input  logic [5:0]  preset,
    input  logic [9:0]  preset_fraction,
    input  logic        load,
    input  logic [15:0] load_value,
    output logic [5:0]  next_whole,
    output logic [9:0]  next_fraction
);

    localparam logic [5:0] WholeMax = 6'd62;

    logic [5:0]  low_whole;
    logic [5:0]  high_whole;
    logic [15:0] floor;
    logic [15:0] ceiling;
    logic [15:0] level;
    logic [15:0] step;
    logic [16:0] lowered;
    logic [16:0] raised;
    logic [5:0]  start;
    logic [15:0] loaded;
    logic [15:0] next;

    // clamp from k
    assign low_whole  = {4'd0, k};
    assign high_whole = WholeMax - {4'd0, k};
    assign floor      = {low_whole, 10'h000};
    assign ceiling    = {high_whole, 10'h3ff};

    assign start = (preset < low_whole) ? low_whole
                 : (preset > high_whole) ? high_whole
                 : preset;

    // step by gear
    assign step = 16'd1 << shift;

    // a load within the clamp
    assign loaded = (load_value < floor) ? floor
                  : (load_value > ceiling) ? ceiling
                  : load_value;

    // clamped update
    assign lowered = {1'b0, level} - {1'b0, step};
    assign raised  = {1'b0, level} + {1'b0, step};
    assign next    = rst   ? {start, preset_fraction}
                   : load  ? loaded
                   : early ? ((lowered[16] || lowered[15:0] < floor) ? floor : lowered[15:0])
                   : ((raised > {1'b0, ceiling}) ? ceiling : raised[15:0]);

    always_ff @(posedge clk) begin
        level <= next;
    end

    // the modulator takes the value being loaded, to save a cycle of loop delay
    assign next_whole    = next[15:10];
    assign next_fraction = next[9:0];

endmodule
