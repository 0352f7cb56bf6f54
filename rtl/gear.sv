`timescale 1ns / 1ps

// Gear of the integral path. While the request is low the loop runs in acquisition gear: the
// acquisition integral shift and a proportional step of k fine LSB. Once the request is high, the
// shift moves one step towards the tracking shift every 4 reference cycles, and 4 cycles after it
// arrives the proportional step drops to 0 and tracking is set. A low request returns to
// acquisition gear at once.
module gear (
    input  logic       clk,
    input  logic       rst,
    input  logic       request,
    input  logic [3:0] shift_acq,
    input  logic [3:0] shift_trk,
    input  logic [1:0] k_acq,
    output logic [3:0] shift,
    output logic [1:0] k,
    output logic       tracking
);

    localparam logic [1:0] StageLast = 2'd3;

    logic [1:0] stage;

    always_ff @(posedge clk) begin
        if (rst || !request) begin
            stage    <= 2'd0;
            shift    <= shift_acq;
            k        <= k_acq;
            tracking <= 1'b0;
        end else begin
            stage <= stage + 2'd1;
            // one move every 4 cycles
            if (stage == StageLast && !tracking) begin
                if (shift > shift_trk) begin
                    shift <= shift - 4'd1;
                end else if (shift < shift_trk) begin
                    shift <= shift + 4'd1;
                end else begin
                    k        <= 2'd0;
                    tracking <= 1'b1;
                end
            end
        end
    end

endmodule
