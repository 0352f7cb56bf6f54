`timescale 1ns / 1ps

// Gear of the integral path. While the request is low the loop runs in acquisition gear: the
// acquisition integral shift and a proportional step of k fine LSB. Once the request is high, each
// stage of StageCycles reference cycles, longer than the acquisition limit cycle of about 7, moves
// the shift one step towards the tracking shift, then lowers k by one LSB; tracking is set with k
// at 0. A low request returns to acquisition gear at once.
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

    // loopmodel::gear holds the same length
    localparam int StageCycles = 8;
    localparam logic [3:0] StageLast = 4'(StageCycles - 1);

    logic [3:0] count;

    always_ff @(posedge clk) begin
        if (rst || !request) begin
            count    <= 4'd0;
            shift    <= shift_acq;
            k        <= k_acq;
            tracking <= 1'b0;
        end else if (!tracking) begin
            if (count == StageLast) begin
                count <= 4'd0;
                if (shift > shift_trk) begin
                    shift <= shift - 4'd1;
                end else if (shift < shift_trk) begin
                    shift <= shift + 4'd1;
                end else if (k > 2'd1) begin
                    k <= k - 2'd1;
                end else begin
                    k        <= 2'd0;
                    tracking <= 1'b1;
                end
            end else begin
                count <= count + 4'd1;
            end
        end
    end

endmodule
