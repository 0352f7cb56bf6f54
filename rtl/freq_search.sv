`timescale 1ns / 1ps

// Counted frequency search: a Gray-coded counter on fbclk is captured on the falling edge of refclk,
// half a period from the edges it counts once in lock, and a window counts its edges over W reference
// cycles, four cycles after each new code; outside the search the same windows run back to back for
// lock detection. The search picks the range from the counts at the bottom and top of the bank, the
// band by a binary search with the fine code at 32, and the fine code by binary steps, accepted only
// within the margin and when the probes of its pass bracket the target (some counted slow and some
// fast, or one within an edge of W). Else the band steps towards the nearer rail and the last two
// fine steps repeat, or the whole fine search when those do not bracket it either. A step into band
// 0 or 31 first probes that band's far fine end, and a step after a pass that counted one way at
// every probe the new band's near end (after the far end when both apply); the search fails at once
// when fine 0 counts fast or fine 63 slow, beyond an edge, as no code then reaches the target.
module freq_search (
    input  logic        clk,
    input  logic        rst,
    input  logic        fbclk,
    input  logic        enable,
    input  logic        run,
    input  logic        start,
    input  logic        range_fixed,
    input  logic [1:0]  manual_range,
    input  logic [9:0]  win_range,
    input  logic [9:0]  win_band,
    input  logic [9:0]  win_fine,
    input  logic [9:0]  win_fine_last,
    input  logic [5:0]  margin,
    input  logic        monitor,
    input  logic        window_restart,
    output logic [1:0]  range,
    output logic [4:0]  band,
    output logic [5:0]  fine,
    output logic [1:0]  stage_shown,
    output logic        done,
    output logic        fail,
    output logic [5:0]  band_step,
    output logic        window_open,
    output logic        window_done,
    output logic [13:0] window_count
);

    // The count is taken from the crossing's second register, one and a half cycles after the
    // edges it holds, so the window opens that much later to keep four cycles of settling.
    localparam logic [3:0] SettleLast = 4'd5;

    // band step at reset, for a manual start: the fine bank spans about 1.8 band steps
    localparam logic [5:0] BandStepDefault = 6'd36;

    localparam logic [1:0] StageRange = 2'd0;
    localparam logic [1:0] StageBand  = 2'd1;
    localparam logic [1:0] StageFine  = 2'd2;

    localparam logic [3:0] StepIdle      = 4'd0;
    localparam logic [3:0] StepRangeLow  = 4'd1;
    localparam logic [3:0] StepRangeHigh = 4'd2;
    localparam logic [3:0] StepBand      = 4'd3;
    localparam logic [3:0] StepFine      = 4'd4;
    localparam logic [3:0] StepDivide    = 4'd5;
    localparam logic [3:0] StepAccept    = 4'd6;
    localparam logic [3:0] StepDone      = 4'd7;
    localparam logic [3:0] StepMeasure   = 4'd8;
    localparam logic [3:0] StepScale     = 4'd9;

    localparam logic [1:0] WindowIdle   = 2'd0;
    localparam logic [1:0] WindowSettle = 2'd1;
    localparam logic [1:0] WindowCount  = 2'd2;

    // feedback counter, Gray coded
    logic        counter_clear;
    logic [13:0] feedback_binary;
    logic [13:0] feedback_next;
    logic [13:0] feedback_gray;
    logic [13:0] gray_captured;
    logic [13:0] gray_held;
    logic [13:0] count_now;

    // window engine
    logic [1:0]  window_phase;
    logic [3:0]  settle_timer;
    logic [9:0]  window_timer;
    logic [9:0]  window_length;
    logic [13:0] window_first;
    logic        window_go;
    logic [9:0]  go_length;

    // search steps
    logic [3:0]  step;
    logic [1:0]  stage;
    logic        range_moved;
    logic        range_moved_up;
    logic [13:0] count_low;
    logic [2:0]  band_index;
    logic [13:0] count_previous;
    logic [13:0] band_step_count;
    logic [4:0]  best_band;
    logic [13:0] best_band_error;
    logic        best_band_fast;
    logic [2:0]  fine_index;
    logic        fine_retry;
    logic        fine_full;
    logic        on_target;
    logic [1:0]  retries;
    logic        below_valid;
    logic [5:0]  below_code;
    logic [13:0] below_error;
    logic [9:0]  below_window;
    logic        above_valid;
    logic [5:0]  above_code;
    logic [13:0] above_error;
    logic [9:0]  above_window;
    logic [13:0] count_first_fine;
    logic [5:0]  first_code;
    logic [13:0] far_count;
    logic [9:0]  far_window;
    logic [3:0]  far_distance;

    // window results
    logic        count_fast;
    logic [13:0] count_error;
    logic [13:0] window_used;
    logic [23:0] above_scaled;
    logic [23:0] below_scaled;
    logic        take_above;
    logic [5:0]  best_fine;
    logic        best_fast;
    logic        band_nearer;
    logic        band_flat;
    logic [4:0]  band_kept;
    logic [13:0] band_kept_error;
    logic        band_kept_fast;

    // range decision
    logic signed [19:0] below_target;
    logic signed [19:0] bank_span;
    logic               range_down;
    logic               range_up;

    // retry of a result near a rail or not bracketed
    logic        bracketed;
    logic        result_high;
    logic        result_low;
    logic        step_up;
    logic [6:0]  shifted_lowered;
    logic [6:0]  shifted_raised;
    logic [5:0]  shifted;
    logic        bank_end;
    logic        end_probe;
    logic        near_pending;
    logic [5:0]  retry_next;

    // band step division
    logic [5:0]  probe_distance;
    logic [23:0] first_scaled;
    logic [23:0] far_scaled;
    logic [23:0] fine_spread;
    logic [17:0] band_distance;
    logic [27:0] band_scaled;
    logic [39:0] remainder_scaled;
    logic [39:0] divisor_scaled;
    logic [39:0] divide_remainder;
    logic [39:0] divide_divisor;
    logic [39:0] divide_trial;
    logic        divide_take;
    logic [6:0]  divide_quotient;
    logic [6:0]  quotient_next;
    logic [2:0]  divide_bit;

    // next fine probe, clamped to the bank
    function automatic logic [5:0] probe(input logic [5:0] from, input logic fast, input logic [4:0] size);
        logic [6:0] lowered;
        logic [6:0] raised;
        lowered = {1'b0, from} - {2'b00, size};
        raised  = {1'b0, from} + {2'b00, size};
        if (fast) begin
            probe = lowered[6] ? 6'd0 : lowered[5:0];
        end else begin
            probe = raised > 7'd63 ? 6'd63 : raised[5:0];
        end
    endfunction

    // counter clear; the ring and dividers are held while enable is low, so fbclk stops
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            counter_clear <= 1'b1;
        end else begin
            counter_clear <= !enable;
        end
    end

    assign feedback_next = feedback_binary + 14'd1;

    always_ff @(posedge fbclk or posedge counter_clear) begin
        if (counter_clear) begin
            feedback_binary <= 14'd0;
            feedback_gray   <= 14'd0;
        end else begin
            feedback_binary <= feedback_next;
            feedback_gray   <= feedback_next ^ (feedback_next >> 1);
        end
    end

    // Gray capture, falling edge
    always_ff @(negedge clk or posedge rst) begin
        if (rst) begin
            gray_captured <= 14'd0;
        end else begin
            gray_captured <= feedback_gray;
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            gray_held <= 14'd0;
        end else begin
            gray_held <= gray_captured;
        end
    end

    // Gray to binary
    always_comb begin
        count_now = gray_held;
        for (int i = 1; i < 14; i++) begin
            count_now = count_now ^ (gray_held >> i);
        end
    end

    // window engine; a go or a restart opens a new window from any phase
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            window_phase  <= WindowIdle;
            settle_timer  <= 4'd0;
            window_timer  <= 10'd0;
            window_length <= 10'd1;
            window_first  <= 14'd0;
            window_open   <= 1'b0;
            window_done   <= 1'b0;
            window_count  <= 14'd0;
        end else begin
            window_open <= 1'b0;
            window_done <= 1'b0;
            if (window_go || (monitor && (window_restart || window_phase == WindowIdle))) begin
                window_phase  <= WindowSettle;
                settle_timer  <= 4'd0;
                window_length <= window_go ? go_length : win_band;
            end else if (window_phase == WindowSettle) begin
                if (settle_timer == SettleLast) begin
                    window_phase <= WindowCount;
                    window_timer <= 10'd0;
                    window_first <= count_now;
                    window_open  <= 1'b1;
                end else begin
                    settle_timer <= settle_timer + 4'd1;
                end
            end else if (window_phase == WindowCount) begin
                if (window_timer == window_length - 10'd1) begin
                    window_phase <= WindowIdle;
                    window_done  <= 1'b1;
                    window_count <= count_now - window_first;
                end else begin
                    window_timer <= window_timer + 10'd1;
                end
            end
        end
    end

    // the stage about to start shows at once
    assign stage_shown = !start ? stage : range_fixed ? StageBand : StageRange;

    // error of the finished window against its target
    assign window_used = {4'd0, window_length};
    assign count_fast  = window_count > window_used;
    assign count_error = count_fast ? window_count - window_used : window_used - window_count;

    // The fine bank is monotonic, so the nearest count is that of the highest code counted slow or
    // of the lowest counted fast; the two errors are compared per reference cycle across windows.
    // Choosing between these two alone keeps a rounding tie between windows from picking a code
    // further from the target.
    assign above_scaled = {10'd0, above_error} * {14'd0, below_window};
    assign below_scaled = {10'd0, below_error} * {14'd0, above_window};
    assign take_above   = !below_valid || (above_valid && above_scaled < below_scaled);
    assign best_fine    = take_above ? above_code : below_code;
    assign best_fast    = take_above;

    assign band_nearer     = count_error < best_band_error;
    assign band_flat       = window_count <= count_previous + 14'd1
                          && count_previous <= window_count + 14'd1;
    assign band_kept       = band_nearer ? band : best_band;
    assign band_kept_error = band_nearer ? count_error : best_band_error;
    assign band_kept_fast  = band_nearer ? count_fast : best_band_fast;

    // range move, from 4(W - c_low) against the span between bottom and top
    assign below_target = $signed({6'd0, window_used}) - $signed({6'd0, count_low});
    assign bank_span    = $signed({6'd0, window_count}) - $signed({6'd0, count_low});
    assign range_down   = (below_target <<< 2) < bank_span;
    assign range_up     = (below_target <<< 2) > bank_span * 20'sd3;

    // A pass whose probes all counted one way never saw the target: it may lie beyond the band.
    // A result not accepted steps the band towards the nearer rail's side.
    assign bracketed       = (below_valid && above_valid) || on_target;
    assign result_high     = best_fine > 6'd63 - margin;
    assign result_low      = best_fine < margin;
    assign step_up         = best_fine > 6'd31;
    assign shifted_lowered = {1'b0, best_fine} - {1'b0, band_step};
    assign shifted_raised  = {1'b0, best_fine} + {1'b0, band_step};
    assign shifted         = step_up ? (shifted_lowered[6] ? 6'd0 : shifted_lowered[5:0])
                                     : (shifted_raised > 7'd63 ? 6'd63 : shifted_raised[5:0]);
    assign bank_end        = step_up ? band == 5'd30 : band == 5'd1;

    // Band step in fine LSB: the adjacent bands' count difference against the fine search's count
    // difference between its first probe and the probe farthest from it (8 to 14 LSB), each scaled
    // to the others' windows, rounded. That is only two or three counts, so this is an estimate; the
    // drift table replaces it by the measured hop once a boundary has been crossed.
    assign probe_distance   = fine > first_code ? fine - first_code : first_code - fine;
    assign first_scaled     = {10'd0, count_first_fine} * {14'd0, far_window};
    assign far_scaled       = {10'd0, far_count} * {14'd0, win_fine};
    assign fine_spread      = first_scaled > far_scaled ? first_scaled - far_scaled : far_scaled - first_scaled;
    assign band_distance    = {4'd0, band_step_count} * {14'd0, far_distance};
    assign band_scaled      = {10'd0, band_distance} * {18'd0, win_fine};
    assign remainder_scaled = {2'd0, {10'd0, divide_remainder[27:0]} * {28'd0, far_window}};
    assign divisor_scaled   = {6'd0, {10'd0, divide_divisor[23:0]} * {24'd0, win_band}};
    assign divide_trial  = divide_divisor << divide_bit;
    assign divide_take   = divide_remainder >= divide_trial;
    assign quotient_next = divide_quotient | ({6'd0, divide_take} << divide_bit);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            step              <= StepIdle;
            stage             <= StageRange;
            done              <= 1'b0;
            fail              <= 1'b0;
            window_go         <= 1'b0;
            go_length         <= 10'd1;
            range             <= 2'd1;
            band              <= 5'd16;
            fine              <= 6'd32;
            range_moved       <= 1'b0;
            range_moved_up    <= 1'b0;
            count_low         <= 14'd0;
            band_index        <= 3'd0;
            count_previous    <= 14'd0;
            band_step_count   <= 14'd0;
            best_band         <= 5'd16;
            best_band_error   <= 14'd0;
            best_band_fast    <= 1'b0;
            fine_index        <= 3'd0;
            fine_retry        <= 1'b0;
            fine_full         <= 1'b0;
            on_target         <= 1'b0;
            retries           <= 2'd0;
            below_valid       <= 1'b0;
            below_code        <= 6'd32;
            below_error       <= 14'd0;
            below_window      <= 10'd1;
            above_valid       <= 1'b0;
            above_code        <= 6'd32;
            above_error       <= 14'd0;
            above_window      <= 10'd1;
            count_first_fine  <= 14'd0;
            first_code        <= 6'd32;
            far_count         <= 14'd0;
            far_window        <= 10'd1;
            far_distance      <= 4'd0;
            divide_remainder  <= 40'd0;
            divide_divisor    <= 40'd0;
            divide_quotient   <= 7'd0;
            divide_bit        <= 3'd0;
            band_step         <= BandStepDefault;
            end_probe         <= 1'b0;
            near_pending      <= 1'b0;
            retry_next        <= 6'd32;
        end else begin
            done      <= 1'b0;
            fail      <= 1'b0;
            window_go <= 1'b0;

            if (!run) begin
                step <= StepIdle;
            end else if (start) begin
                // range from 1, or the manual range
                range_moved    <= 1'b0;
                range_moved_up <= 1'b0;
                retries        <= 2'd0;
                fine_retry     <= 1'b0;
                fine_full      <= 1'b0;
                end_probe      <= 1'b0;
                near_pending   <= 1'b0;
                window_go      <= 1'b1;
                if (range_fixed) begin
                    step            <= StepBand;
                    stage           <= StageBand;
                    range           <= manual_range;
                    band            <= 5'd16;
                    fine            <= 6'd32;
                    band_index      <= 3'd0;
                    best_band_error <= 14'h3fff;
                    go_length       <= win_band;
                end else begin
                    step      <= StepRangeLow;
                    stage     <= StageRange;
                    range     <= 2'd1;
                    band      <= 5'd0;
                    fine      <= 6'd0;
                    go_length <= win_range;
                end
            end else begin
                case (step)
                    StepRangeLow: begin
                        if (window_done && !window_go) begin
                            count_low <= window_count;
                            band      <= 5'd31;
                            fine      <= 6'd63;
                            window_go <= 1'b1;
                            go_length <= win_range;
                            step      <= StepRangeHigh;
                        end
                    end

                    // never reversing, so two moves at most, within the three allowed
                    StepRangeHigh: begin
                        if (window_done && !window_go) begin
                            window_go <= 1'b1;
                            if (range_down && range != 2'd0 && !(range_moved && range_moved_up)) begin
                                range          <= range - 2'd1;
                                range_moved    <= 1'b1;
                                range_moved_up <= 1'b0;
                                band           <= 5'd0;
                                fine           <= 6'd0;
                                go_length      <= win_range;
                                step           <= StepRangeLow;
                            end else if (range_up && range != 2'd3 && !(range_moved && !range_moved_up)) begin
                                range          <= range + 2'd1;
                                range_moved    <= 1'b1;
                                range_moved_up <= 1'b1;
                                band           <= 5'd0;
                                fine           <= 6'd0;
                                go_length      <= win_range;
                                step           <= StepRangeLow;
                            end else begin
                                band            <= 5'd16;
                                fine            <= 6'd32;
                                band_index      <= 3'd0;
                                best_band_error <= 14'h3fff;
                                go_length       <= win_band;
                                stage           <= StageBand;
                                step            <= StepBand;
                            end
                        end
                    end

                    // binary search from 16, steps 8 4 2 1, nearest count kept
                    StepBand: begin
                        if (window_done && !window_go && band_index == 3'd1 && band_flat) begin
                            // Eight bands apart and within one edge: the ring does not follow its
                            // codes (stopped, or its count stuck), so no band can be chosen.
                            fail <= 1'b1;
                            step <= StepDone;
                        end else if (window_done && !window_go) begin
                            count_previous  <= window_count;
                            best_band       <= band_kept;
                            best_band_error <= band_kept_error;
                            best_band_fast  <= band_kept_fast;
                            window_go       <= 1'b1;
                            if (band_index != 3'd4) begin
                                band       <= count_fast ? band - (5'd8 >> band_index)
                                                         : band + (5'd8 >> band_index);
                                band_index <= band_index + 3'd1;
                                go_length  <= win_band;
                            end else begin
                                // the last two probes are adjacent bands
                                band_step_count <= window_count > count_previous
                                                 ? window_count - count_previous
                                                 : count_previous - window_count;
                                band         <= band_kept;
                                below_valid  <= !band_kept_fast;
                                above_valid  <= band_kept_fast;
                                below_code   <= 6'd32;
                                above_code   <= 6'd32;
                                below_error  <= band_kept_error;
                                above_error  <= band_kept_error;
                                below_window <= win_band;
                                above_window <= win_band;
                                on_target    <= band_kept_error <= 14'd1;
                                fine         <= probe(6'd32, band_kept_fast, 5'd16);
                                fine_index   <= 3'd1;
                                go_length    <= win_fine;
                                stage        <= StageFine;
                                step         <= StepFine;
                            end
                        end
                    end

                    // from 32, steps 16 and 8 on the first fine window, 4 and 2 on the last
                    StepFine: begin
                        if (window_done && !window_go) begin
                            on_target <= on_target || count_error <= 14'd1;
                            if (count_fast && (!above_valid || fine < above_code)) begin
                                above_valid  <= 1'b1;
                                above_code   <= fine;
                                above_error  <= count_error;
                                above_window <= window_length;
                            end
                            if (!count_fast && (!below_valid || fine > below_code)) begin
                                below_valid  <= 1'b1;
                                below_code   <= fine;
                                below_error  <= count_error;
                                below_window <= window_length;
                            end
                            if (!fine_retry && fine_index == 3'd1) begin
                                count_first_fine <= window_count;
                                first_code       <= fine;
                                far_distance     <= 4'd0;
                            end else if (!fine_retry && probe_distance > {2'b00, far_distance}) begin
                                far_count    <= window_count;
                                far_window   <= window_length;
                                far_distance <= probe_distance[3:0];
                            end
                            if (end_probe) begin
                                // Fast at fine 0 or slow at fine 63, beyond an edge: the target lies
                                // beyond the bank, or in the gap from the last pass's band.
                                if (count_error > 14'd1 && (fine == 6'd0 ? count_fast : !count_fast)) begin
                                    fail <= 1'b1;
                                    step <= StepDone;
                                end else if (near_pending) begin
                                    near_pending <= 1'b0;
                                    fine         <= fine == 6'd0 ? 6'd63 : 6'd0;
                                    go_length    <= win_fine_last;
                                    window_go    <= 1'b1;
                                end else begin
                                    end_probe <= 1'b0;
                                    fine      <= retry_next;
                                    go_length <= win_fine_last;
                                    window_go <= 1'b1;
                                end
                            end else if (fine_index != 3'd4) begin
                                fine       <= probe(fine, count_fast, 5'd16 >> fine_index);
                                fine_index <= fine_index + 3'd1;
                                go_length  <= fine_index <= 3'd1 ? win_fine : win_fine_last;
                                window_go  <= 1'b1;
                            end else if (!fine_retry) begin
                                step <= StepMeasure;
                            end else begin
                                step <= StepAccept;
                            end
                        end
                    end

                    // band and fine count differences, then each scaled by the other's windows
                    StepMeasure: begin
                        divide_remainder <= {12'd0, band_scaled};
                        divide_divisor   <= {16'd0, fine_spread};
                        step             <= StepScale;
                    end

                    StepScale: begin
                        divide_remainder <= remainder_scaled + {1'b0, divisor_scaled[39:1]};
                        divide_divisor   <= divisor_scaled;
                        divide_quotient  <= 7'd0;
                        divide_bit       <= 3'd6;
                        step             <= StepDivide;
                    end

                    // restoring division, one quotient bit a cycle, saturated to the bank
                    StepDivide: begin
                        if (divide_take) begin
                            divide_remainder <= divide_remainder - divide_trial;
                        end
                        divide_quotient <= quotient_next;
                        if (divide_bit == 3'd0) begin
                            band_step <= quotient_next[6] ? 6'd63 : quotient_next[5:0];
                            step      <= StepAccept;
                        end else begin
                            divide_bit <= divide_bit - 3'd1;
                        end
                    end

                    // accept within the margin and bracketed, else step the band and repeat steps 4
                    // and 2, or the whole search at that band when those do not bracket the target
                    StepAccept: begin
                        if (bracketed && !result_high && !result_low) begin
                            fine <= best_fine;
                            done <= 1'b1;
                            step <= StepDone;
                        end else if (fine_retry && !fine_full && !bracketed) begin
                            fine_full   <= 1'b1;
                            below_valid <= 1'b0;
                            above_valid <= 1'b0;
                            on_target   <= 1'b0;
                            fine        <= 6'd32;
                            fine_index  <= 3'd0;
                            go_length   <= win_band;
                            window_go   <= 1'b1;
                            step        <= StepFine;
                        end else if (fine_full || retries == 2'd2 || (step_up && band == 5'd31)
                                     || (!step_up && band == 5'd0)) begin
                            fail <= 1'b1;
                            step <= StepDone;
                        end else begin
                            retries    <= retries + 2'd1;
                            fine_retry <= 1'b1;
                            band       <= step_up ? band + 5'd1 : band - 5'd1;
                            // the shifted code carries the result's count error
                            below_valid <= !best_fast;
                            above_valid <= best_fast;
                            below_code  <= shifted;
                            above_code  <= shifted;
                            on_target   <= 1'b0;
                            fine_index  <= 3'd3;
                            go_length   <= win_fine_last;
                            window_go   <= 1'b1;
                            step        <= StepFine;

                            // into a bank end, its far fine end first; after a pass that never
                            // saw the target, the near end
                            end_probe    <= bank_end || !bracketed;
                            near_pending <= bank_end && !bracketed;
                            retry_next   <= probe(shifted, best_fast, 5'd4);
                            if (bank_end) begin
                                fine <= step_up ? 6'd63 : 6'd0;
                            end else if (!bracketed) begin
                                fine <= step_up ? 6'd0 : 6'd63;
                            end else begin
                                fine <= probe(shifted, best_fast, 5'd4);
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
