`timescale 1ns / 1ps

// First-order delta-sigma modulator for the fine bank. A 10-bit phase accumulator adds the
// loop filter's fraction every reference cycle, and its carry is added to the integer part,
// so the fine code dithers between two adjacent codes with the fraction as the duty. In
// acquisition gear it also adds k LSB when the feedback was late and subtracts k when early.
// The loop filter keeps the integer within k to 62 - k, so the sum stays within 0 to 63; it
// saturates rather than wraps should k change under a loaded accumulator.
module dsm (
    input  logic       clk,
    input  logic       rst,
    input  logic       early,
    input  logic [1:0] k,
    input  logic [5:0] whole,
    input  logic [9:0] fraction,
    output logic [5:0] fine
);

    logic [9:0]  phase;
    logic [10:0] sum;
    logic [7:0]  code;

    assign sum = {1'b0, phase} + {1'b0, fraction};

    // proportional step, signed
    assign code = early ? {2'b00, whole} + {7'd0, sum[10]} - {6'd0, k}
                        : {2'b00, whole} + {7'd0, sum[10]} + {6'd0, k};

    always_ff @(posedge clk) begin
        if (rst) begin
            phase <= 10'd0;
            fine  <= whole;
        end else begin
            phase <= sum[9:0];
            fine  <= code[7] ? 6'd0 : (code > 8'd63) ? 6'd63 : code[5:0];
        end
    end

endmodule
