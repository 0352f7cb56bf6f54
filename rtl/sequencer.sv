`timescale 1ns / 1ps

// Bring-up sequencer. From reset a start settles the bias with the ring off, enables the ring, runs
// the counted search (or takes the manual codes), loads the accumulator with the result and waits in
// acquisition gear for settling, requests the staged gear change, and raises lock on a good count
// window; tracking follows, with loss-of-lock on a bad window, a long run or a drift rail. It owns
// the loop's band and range once the search is done, the flags, and which block drives the codes.
module sequencer (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    input  logic       stop,
    input  logic       divide_written,
    input  logic       manual,
    input  logic [1:0] manual_range,
    input  logic [4:0] manual_band,
    input  logic [5:0] manual_fine,
    input  logic [1:0] search_stage,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [1:0] search_range,
    input  logic [4:0] search_band,
    input  logic [5:0] search_fine,
    input  logic       settled,
    input  logic       window_good,
    input  logic       window_bad,
    input  logic       long_run,
    input  logic       gear_tracking,
    input  logic       hop,
    input  logic       hop_up,
    input  logic       hop_first,
    input  logic       rail,
    output logic [3:0] state_code,
    output logic       enable,
    output logic       search_run,
    output logic       search_start,
    output logic       monitor,
    output logic       window_restart,
    output logic       gear_request,
    output logic       loop_load,
    output logic [5:0] loop_load_whole,
    output logic       calibrate,
    output logic       acquire_entry,
    output logic       looping,
    output logic       drift_window,
    output logic [1:0] source,
    output logic [1:0] loop_range,
    output logic [4:0] loop_band,
    output logic       lock,
    output logic       loss_of_lock,
    output logic       cal_fail,
    output logic       busy
);

    // state codes as STATUS shows them; the search shows its stage as 3, 4 or 5
    localparam logic [3:0] StateReset   = 4'd0;
    localparam logic [3:0] StateBias    = 4'd1;
    localparam logic [3:0] StateEnable  = 4'd2;
    localparam logic [3:0] StateSearch  = 4'd3;
    localparam logic [3:0] StateAcquire = 4'd6;
    localparam logic [3:0] StateGear    = 4'd7;
    localparam logic [3:0] StateLockdet = 4'd8;
    localparam logic [3:0] StateTrack   = 4'd9;
    localparam logic [3:0] StateFail    = 4'd10;

    // 1 us of bias settling at 250 MHz, then 32 cycles of ring start
    localparam logic [7:0] BiasLast   = 8'd249;
    localparam logic [7:0] EnableLast = 8'd31;

    // code sources
    localparam logic [1:0] SourceManual = 2'd0;
    localparam logic [1:0] SourceSearch = 2'd1;
    localparam logic [1:0] SourceLoop   = 2'd2;

    localparam logic [4:0] BandTop = 5'd31;

    logic [3:0] state;
    logic [7:0] timer;

    assign state_code = state == StateSearch ? StateSearch + {2'b00, search_stage} : state;

    assign looping      = state == StateAcquire || state == StateGear
                       || state == StateLockdet || state == StateTrack;
    assign search_run   = state == StateSearch;
    assign monitor      = state == StateLockdet || state == StateTrack;
    assign gear_request = state == StateGear || monitor;
    assign drift_window = monitor && gear_tracking;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state           <= StateReset;
            timer           <= 8'd0;
            enable          <= 1'b0;
            search_start    <= 1'b0;
            window_restart  <= 1'b0;
            loop_load       <= 1'b0;
            loop_load_whole <= 6'd32;
            calibrate       <= 1'b0;
            acquire_entry   <= 1'b0;
            source          <= SourceManual;
            loop_range      <= 2'd1;
            loop_band       <= 5'd16;
            lock            <= 1'b0;
            loss_of_lock    <= 1'b0;
            cal_fail        <= 1'b0;
            busy            <= 1'b0;
        end else begin
            search_start   <= 1'b0;
            window_restart <= 1'b0;
            loop_load      <= 1'b0;
            calibrate      <= 1'b0;
            acquire_entry  <= 1'b0;

            // codes follow the state a cycle later, once a load or a new probe is in place
            source <= looping ? SourceLoop
                    : (state == StateSearch || state == StateFail) ? SourceSearch
                    : SourceManual;

            if (stop) begin
                state        <= StateReset;
                enable       <= 1'b0;
                lock         <= 1'b0;
                loss_of_lock <= 1'b0;
                cal_fail     <= 1'b0;
                busy         <= 1'b0;
            end else if (start) begin
                state        <= StateBias;
                timer        <= 8'd0;
                enable       <= 1'b0;
                lock         <= 1'b0;
                loss_of_lock <= 1'b0;
                cal_fail     <= 1'b0;
                busy         <= 1'b1;
            end else if (divide_written && state != StateReset && state != StateBias
                         && state != StateEnable) begin
                // new N: again from the range step, with the ring running
                lock     <= 1'b0;
                cal_fail <= 1'b0;
                busy     <= 1'b1;
                if (manual) begin
                    state           <= StateAcquire;
                    loop_load       <= 1'b1;
                    loop_load_whole <= manual_fine;
                    loop_range      <= manual_range;
                    loop_band       <= manual_band;
                    calibrate       <= 1'b1;
                    acquire_entry   <= 1'b1;
                end else begin
                    state        <= StateSearch;
                    search_start <= 1'b1;
                end
            end else begin
                case (state)
                    StateBias: begin
                        if (timer == BiasLast) begin
                            state  <= StateEnable;
                            timer  <= 8'd0;
                            enable <= 1'b1;
                        end else begin
                            timer <= timer + 8'd1;
                        end
                    end

                    StateEnable: begin
                        if (timer == EnableLast) begin
                            if (manual) begin
                                state           <= StateAcquire;
                                loop_load       <= 1'b1;
                                loop_load_whole <= manual_fine;
                                loop_range      <= manual_range;
                                loop_band       <= manual_band;
                                calibrate       <= 1'b1;
                                acquire_entry   <= 1'b1;
                            end else begin
                                state        <= StateSearch;
                                search_start <= 1'b1;
                            end
                        end else begin
                            timer <= timer + 8'd1;
                        end
                    end

                    StateSearch: begin
                        if (search_done) begin
                            state           <= StateAcquire;
                            loop_load       <= 1'b1;
                            loop_load_whole <= search_fine;
                            loop_range      <= search_range;
                            loop_band       <= search_band;
                            calibrate       <= 1'b1;
                            acquire_entry   <= 1'b1;
                        end else if (search_fail) begin
                            state    <= StateFail;
                            cal_fail <= 1'b1;
                            busy     <= 1'b0;
                        end
                    end

                    // settled after the restart of the run count
                    StateAcquire: begin
                        if (settled && !acquire_entry) begin
                            state <= StateGear;
                        end
                    end

                    StateGear: begin
                        if (gear_tracking) begin
                            state          <= StateLockdet;
                            window_restart <= 1'b1;
                        end
                    end

                    StateLockdet, StateTrack: begin
                        if (hop) begin
                            loop_band <= hop_up ? (loop_band == BandTop ? loop_band : loop_band + 5'd1)
                                                : (loop_band == 5'd0 ? loop_band : loop_band - 5'd1);
                        end
                        if (hop && hop_first) begin
                            // a first crossing runs in acquisition gear with the flags held
                            state         <= StateAcquire;
                            lock          <= 1'b0;
                            acquire_entry <= 1'b1;
                        end else if (hop) begin
                            window_restart <= 1'b1;
                        end else if (rail || (state == StateTrack && !window_restart
                                              && (window_bad || long_run))) begin
                            state          <= StateLockdet;
                            lock           <= 1'b0;
                            loss_of_lock   <= 1'b1;
                            window_restart <= 1'b1;
                        end else if (state == StateLockdet && window_good && !window_restart) begin
                            state <= StateTrack;
                            lock  <= 1'b1;
                            busy  <= 1'b0;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
