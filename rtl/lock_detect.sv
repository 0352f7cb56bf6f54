`timescale 1ns / 1ps

// Lock detection from the detector's decisions and the feedback count windows. It follows the run
// of one early sign: acquisition has settled after 32 cycles with no run over 8, a window is good
// when it counts W within one edge with no run over 64 inside it, and a window off by more than one
// edge or a run over 64 cycles is a loss. In tracking gear the kick alone moves the phase, so the
// modulator's pattern leaves runs of a dozen cycles or more while locked. A restart drops the
// window in progress and the settling count, so no result from before a change of state or band is
// reported.
module lock_detect (
    input  logic        clk,
    input  logic        rst,
    input  logic        early,
    input  logic        restart,
    input  logic        window_open,
    input  logic        window_done,
    input  logic [13:0] window_count,
    input  logic [9:0]  window_target,
    output logic        settled,
    output logic        window_good,
    output logic        window_bad,
    output logic        long_run
);

    localparam logic [6:0] RunShort    = 7'd8;
    localparam logic [6:0] RunLong     = 7'd64;
    localparam logic [5:0] QuietCycles = 6'd32;

    logic       early_last;
    logic [6:0] run;
    logic [6:0] run_next;
    logic [5:0] quiet;
    logic       window_seen;
    logic       window_toggled;
    logic       count_near;

    // run of one sign, saturated
    assign run_next = (early != early_last) ? 7'd1 : (run == 7'h7f) ? run : run + 7'd1;

    assign count_near = (window_count == {4'd0, window_target})
                     || (window_count == {4'd0, window_target} + 14'd1)
                     || (window_count + 14'd1 == {4'd0, window_target});

    assign settled  = quiet == QuietCycles;
    assign long_run = run > RunLong;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            early_last     <= 1'b0;
            run            <= 7'd0;
            quiet          <= 6'd0;
            window_seen    <= 1'b0;
            window_toggled <= 1'b0;
            window_good    <= 1'b0;
            window_bad     <= 1'b0;
        end else begin
            early_last  <= early;
            run         <= run_next;
            window_good <= 1'b0;
            window_bad  <= 1'b0;

            // settling count
            if (restart || run_next > RunShort) begin
                quiet <= 6'd0;
            end else if (quiet != QuietCycles) begin
                quiet <= quiet + 6'd1;
            end

            // window judged only when opened after the restart
            if (restart) begin
                window_seen <= 1'b0;
            end else if (window_open) begin
                window_seen    <= 1'b1;
                window_toggled <= run_next <= RunLong;
            end else begin
                if (run_next > RunLong) begin
                    window_toggled <= 1'b0;
                end
                if (window_done && window_seen) begin
                    window_seen <= 1'b0;
                    window_good <= count_near && window_toggled && run_next <= RunLong;
                    window_bad  <= !count_near;
                end
            end
        end
    end

endmodule
