`timescale 1ns / 1ps

// Integral path of the loop as one block for ngspice's d_cosim. The bridge generator orders
// separate ports its own way and reads no port wider than 32 bits, so the inputs come as two
// vectors whose order the deck takes from the generated inputs.h. The detector's
// early bit is captured on the falling edge of refclk, half a cycle after the detector
// resolves, and acted on at the next rising edge. The ring enable, band, range, modulus and
// trim outputs follow their inputs until the register block drives them, and fine shows the
// preset while rst is high, so the ring runs at its preset codes before the reference's first
// edge. The accumulator loads the preset and its fraction at reset, so a run can start in lock.
// With gear_on_settled the gear request follows lock detection's settled flag, as the sequencer's
// does, and the request input is not used.
module loop_core (
    input  logic [31:0] inputs,
    input  logic [9:0]  preset_fraction,
    input  logic        gear_on_settled,
    output logic [18:0] outputs
);

    logic       refclk;
    logic       early;
    // The decks release rst between refclk's edges, so the gear's synchronous reset and lock
    // detection's asynchronous one end on the same cycle.
    /* verilator lint_off SYNCASYNCNET */
    logic       rst;
    /* verilator lint_on SYNCASYNCNET */
    logic       track_request;
    logic       enable_in;
    logic [5:0] preset;
    logic [4:0] band_in;
    logic [1:0] range_in;
    logic [1:0] mod_in;
    logic [1:0] trim_in;
    logic [3:0] shift_trk;
    logic [3:0] shift_acq;
    logic [1:0] k_acq;

    logic       early_captured;
    logic       settled;
    logic       settled_request;
    // window and run flags the sequencer reads after settling
    /* verilator lint_off UNUSEDSIGNAL */
    logic       window_good;
    logic       window_bad;
    logic       long_run;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [3:0] shift;
    logic [1:0] k;
    logic       tracking;
    logic [5:0] next_whole;
    logic [9:0] next_fraction;
    logic [5:0] fine;

    // input fields; clock and early arrive through kit inverters
    assign refclk        = ~inputs[0];
    assign early         = ~inputs[1];
    assign rst           = inputs[2];
    assign track_request = inputs[3];
    assign enable_in     = inputs[4];
    assign preset        = inputs[10:5];
    assign band_in       = inputs[15:11];
    assign range_in      = inputs[17:16];
    assign mod_in        = inputs[19:18];
    assign trim_in       = inputs[21:20];
    assign shift_trk     = inputs[25:22];
    assign shift_acq     = inputs[29:26];
    // Acquisition step in fine LSB. k = 2 is ±5 MHz at 2.5 MHz a LSB, two thirds of the
    // search's one count (7.8 MHz at N = 16), so the phase runs at most about 3 ps a cycle
    // while the acquisition integral (about 0.6 MHz a cycle) takes up the rest.
    assign k_acq         = inputs[31:30];

    // early capture, falling edge
    always_ff @(negedge refclk) begin
        early_captured <= early;
    end

    // acquisition settling, as the sequencer waits for it
    lock_detect detector (
        .clk           (refclk),
        .rst           (rst),
        .early         (early_captured),
        .restart       (1'b0),
        .window_open   (1'b0),
        .window_done   (1'b0),
        .window_count  (14'd0),
        .window_target (10'd0),
        .settled       (settled),
        .window_good   (window_good),
        .window_bad    (window_bad),
        .long_run      (long_run)
    );

    always_ff @(posedge refclk or posedge rst) begin
        if (rst) begin
            settled_request <= 1'b0;
        end else if (settled) begin
            settled_request <= 1'b1;
        end
    end

    gear shifter (
        .clk       (refclk),
        .rst       (rst),
        .request   (gear_on_settled ? settled_request : track_request),
        .shift_acq (shift_acq),
        .shift_trk (shift_trk),
        .k_acq     (k_acq),
        .shift     (shift),
        .k         (k),
        .tracking  (tracking)
    );

    // the clamp keeps room for the acquisition step in both gears
    loop_filter filter (
        .clk             (refclk),
        .rst             (rst),
        .early           (early_captured),
        .shift           (shift),
        .k               (k_acq),
        .preset          (preset),
        .preset_fraction (preset_fraction),
        .load            (1'b0),
        .load_value      (16'd0),
        .next_whole      (next_whole),
        .next_fraction   (next_fraction)
    );

    dsm modulator (
        .clk      (refclk),
        .rst      (rst),
        .early    (early_captured),
        .k        (k),
        .whole    (next_whole),
        .fraction (next_fraction),
        .fine     (fine)
    );

    // output fields; next_whole is the clamped preset during reset
    assign outputs = {tracking, enable_in, trim_in, mod_in, range_in, band_in, rst ? next_whole : fine};

endmodule
