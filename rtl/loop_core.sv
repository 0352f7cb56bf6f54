`timescale 1ns / 1ps

// Integral path of the loop as one block for ngspice's d_cosim, with a single input and a
// single output vector because the bridge generator reorders separate ports. The detector's
// early bit is captured on the falling edge of refclk, half a cycle after the detector
// resolves, and acted on at the next rising edge. The band, range, modulus, trim and gear
// outputs follow their inputs until the register block drives them, and fine holds the preset
// while rst is high, so the ring runs at its preset codes before the reference's first edge.
module loop_core (
    input  logic [28:0] inputs,
    output logic [17:0] outputs
);

    logic       refclk;
    logic       early;
    logic       rst;
    logic       acq_in;
    logic [5:0] preset;
    logic [4:0] band_in;
    logic [1:0] range_in;
    logic [1:0] mod_in;
    logic [1:0] trim_in;
    logic [3:0] shift_trk;
    logic [3:0] shift_acq;

    logic       early_captured;
    logic       acq;
    logic [5:0] next_whole;
    logic [9:0] next_fraction;
    logic [5:0] fine;
    logic [5:0] preset_fine;

    // input fields; clock and early arrive through kit inverters
    assign refclk    = ~inputs[0];
    assign early     = ~inputs[1];
    assign rst       = inputs[2];
    assign acq_in    = inputs[3];
    assign preset    = inputs[9:4];
    assign band_in   = inputs[14:10];
    assign range_in  = inputs[16:15];
    assign mod_in    = inputs[18:17];
    assign trim_in   = inputs[20:19];
    assign shift_trk = inputs[24:21];
    assign shift_acq = inputs[28:25];

    // early capture, falling edge
    always_ff @(negedge refclk) begin
        early_captured <= early;
    end

    // integral gear, registered
    always_ff @(posedge refclk) begin
        acq <= acq_in;
    end

    loop_filter filter (
        .clk           (refclk),
        .rst           (rst),
        .early         (early_captured),
        .acq           (acq),
        .shift_trk     (shift_trk),
        .shift_acq     (shift_acq),
        .preset        (preset),
        .next_whole    (next_whole),
        .next_fraction (next_fraction)
    );

    dsm modulator (
        .clk      (refclk),
        .rst      (rst),
        .whole    (next_whole),
        .fraction (next_fraction),
        .fine     (fine)
    );

    // output fields
    assign preset_fine = (preset > 6'd62) ? 6'd62 : preset;
    assign outputs = {acq_in, trim_in, mod_in, range_in, band_in, rst ? preset_fine : fine};

endmodule
