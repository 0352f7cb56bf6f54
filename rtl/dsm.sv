`timescale 1ns / 1ps

// First-order delta-sigma modulator for the fine bank. A 10-bit phase accumulator adds the
// loop filter's fraction every reference cycle, and its carry is added to the integer part,
// so the fine code dithers between two adjacent codes with the fraction as the duty.
// The loop filter keeps the integer at 62 or below, so the sum never wraps.
module dsm (
    input  logic       clk,
    input  logic       rst,
    input  logic [5:0] whole,
    input  logic [9:0] fraction,
    output logic [5:0] fine
);

    logic [9:0]  phase;
    logic [10:0] sum;

    assign sum = {1'b0, phase} + {1'b0, fraction};

    always_ff @(posedge clk) begin
        if (rst) begin
            phase <= 10'd0;
            fine  <= whole;
        end else begin
            phase <= sum[9:0];
            fine  <= whole + {5'd0, sum[10]};
        end
    end

endmodule
