`timescale 1ns / 1ps

// The whole logic of the PLL on the 250 MHz reference: register block, sequencer, counted search,
// lock detection, drift tracking and the integral path (accumulator, gear and modulator). Only the
// feedback counter runs on fbclk; the detector's early bit and the counter's Gray code are captured
// on the falling edge of refclk, half a period from the edges on which they change.
module pll_logic (
    input  logic        refclk,
    input  logic        fbclk,
    input  logic        early,
    input  logic        por,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    input  logic        pwrite,
    input  logic        pread,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        perr,
    output logic [1:0]  range,
    output logic [4:0]  band,
    output logic [5:0]  fine,
    output logic        enable,
    output logic [1:0]  mod,
    output logic [1:0]  trim,
    output logic        lock,
    output logic        loss_of_lock,
    output logic        cal_fail,
    output logic        tracking
);

    localparam logic [1:0] SourceSearch = 2'd1;
    localparam logic [1:0] SourceLoop   = 2'd2;

    // half of a fine LSB, where the search's result is loaded
    localparam logic [9:0] FractionHalf = 10'h200;

    logic [1:0]  reset_sync;
    logic        rst;
    logic        loop_rst;
    logic        early_captured;

    // registers
    logic        start;
    logic        stop;
    logic        divide_written;
    logic        manual;
    logic        range_fixed;
    logic        drift;
    logic [9:0]  win_range;
    logic [9:0]  win_band;
    logic [9:0]  win_fine;
    logic [9:0]  win_fine_last;
    logic [1:0]  k_acq;
    logic [3:0]  shift_acq;
    logic [3:0]  shift_trk;
    logic [5:0]  margin;
    logic [1:0]  manual_range;
    logic [4:0]  manual_band;
    logic [5:0]  manual_fine;

    // sequencer
    logic [3:0]  state_code;
    logic        search_run;
    logic        search_start;
    logic        monitor;
    logic        window_restart;
    logic        gear_request;
    logic        loop_load;
    logic [5:0]  loop_load_whole;
    logic        calibrate;
    logic        acquire_entry;
    logic        looping;
    logic        drift_window;
    logic [1:0]  source;
    logic [1:0]  loop_range;
    logic [4:0]  loop_band;
    logic        busy;

    // search and windows
    logic [1:0]  search_range;
    logic [4:0]  search_band;
    logic [5:0]  search_fine;
    logic [1:0]  search_stage;
    logic        search_done;
    logic        search_fail;
    logic [5:0]  band_step;
    logic        window_open;
    logic        window_done;
    logic [13:0] window_count;

    // lock detection
    logic        settled;
    logic        window_good;
    logic        window_bad;
    logic        long_run;

    // integral path
    logic [3:0]  gear_shift;
    logic [1:0]  k;
    logic [3:0]  shift;
    logic [5:0]  next_whole;
    logic [9:0]  next_fraction;
    logic [5:0]  loop_fine;
    logic        filter_load;
    logic [15:0] filter_value;

    // drift tracking
    logic        hop;
    logic        hop_up;
    logic        hop_first;
    logic [15:0] hop_level;
    logic        rail;
    logic [2:0]  boost;

    // por: asynchronous assert, release on the second refclk edge
    always_ff @(posedge refclk or posedge por) begin
        if (por) begin
            reset_sync <= 2'b11;
        end else begin
            reset_sync <= {reset_sync[0], 1'b0};
        end
    end

    assign rst = reset_sync[1];

    // The accumulator, gear and modulator reset synchronously, so they take a copy of the
    // released reset of their own; one net may not serve both kinds of reset.
    always_ff @(posedge refclk or posedge por) begin
        if (por) begin
            loop_rst <= 1'b1;
        end else begin
            loop_rst <= reset_sync[0];
        end
    end

    // early capture, falling edge
    always_ff @(negedge refclk or posedge rst) begin
        if (rst) begin
            early_captured <= 1'b0;
        end else begin
            early_captured <= early;
        end
    end

    regs registers (
        .clk            (refclk),
        .rst            (rst),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .pwrite         (pwrite),
        .pread          (pread),
        .prdata         (prdata),
        .pready         (pready),
        .perr           (perr),
        .lock           (lock),
        .loss_of_lock   (loss_of_lock),
        .cal_fail       (cal_fail),
        .busy           (busy),
        .tracking       (tracking),
        .state          (state_code),
        .code_range     (range),
        .code_band      (band),
        .code_fine      (source == SourceLoop ? next_whole : fine),
        .start          (start),
        .stop           (stop),
        .divide_written (divide_written),
        .manual         (manual),
        .range_fixed    (range_fixed),
        .drift          (drift),
        .mod            (mod),
        .win_range      (win_range),
        .win_band       (win_band),
        .win_fine       (win_fine),
        .win_fine_last  (win_fine_last),
        .k              (k_acq),
        .shift_acq      (shift_acq),
        .shift_trk      (shift_trk),
        .trim           (trim),
        .margin         (margin),
        .manual_range   (manual_range),
        .manual_band    (manual_band),
        .manual_fine    (manual_fine)
    );

    sequencer control (
        .clk             (refclk),
        .rst             (rst),
        .start           (start),
        .stop            (stop),
        .divide_written  (divide_written),
        .manual          (manual),
        .manual_range    (manual_range),
        .manual_band     (manual_band),
        .manual_fine     (manual_fine),
        .search_stage    (search_stage),
        .search_done     (search_done),
        .search_fail     (search_fail),
        .search_range    (search_range),
        .search_band     (search_band),
        .search_fine     (search_fine),
        .settled         (settled),
        .window_good     (window_good),
        .window_bad      (window_bad),
        .long_run        (long_run),
        .gear_tracking   (tracking),
        .hop             (hop),
        .hop_up          (hop_up),
        .hop_first       (hop_first),
        .rail            (rail),
        .state_code      (state_code),
        .enable          (enable),
        .search_run      (search_run),
        .search_start    (search_start),
        .monitor         (monitor),
        .window_restart  (window_restart),
        .gear_request    (gear_request),
        .loop_load       (loop_load),
        .loop_load_whole (loop_load_whole),
        .calibrate       (calibrate),
        .acquire_entry   (acquire_entry),
        .looping         (looping),
        .drift_window    (drift_window),
        .source          (source),
        .loop_range      (loop_range),
        .loop_band       (loop_band),
        .lock            (lock),
        .loss_of_lock    (loss_of_lock),
        .cal_fail        (cal_fail),
        .busy            (busy)
    );

    freq_search search (
        .clk            (refclk),
        .rst            (rst),
        .fbclk          (fbclk),
        .enable         (enable),
        .run            (search_run),
        .start          (search_start),
        .range_fixed    (range_fixed),
        .manual_range   (manual_range),
        .win_range      (win_range),
        .win_band       (win_band),
        .win_fine       (win_fine),
        .win_fine_last  (win_fine_last),
        .margin         (margin),
        .monitor        (monitor),
        .window_restart (window_restart),
        .range          (search_range),
        .band           (search_band),
        .fine           (search_fine),
        .stage_shown    (search_stage),
        .done           (search_done),
        .fail           (search_fail),
        .band_step      (band_step),
        .window_open    (window_open),
        .window_done    (window_done),
        .window_count   (window_count)
    );

    lock_detect detector (
        .clk           (refclk),
        .rst           (rst),
        .early         (early_captured),
        .restart       (window_restart || acquire_entry),
        .window_open   (window_open),
        .window_done   (window_done),
        .window_count  (window_count),
        .window_target (win_band),
        .settled       (settled),
        .window_good   (window_good),
        .window_bad    (window_bad),
        .long_run      (long_run)
    );

    gear shifter (
        .clk       (refclk),
        .rst       (loop_rst),
        .request   (gear_request),
        .shift_acq (shift_acq),
        .shift_trk (shift_trk),
        .k_acq     (k_acq),
        .shift     (gear_shift),
        .k         (k),
        .tracking  (tracking)
    );

    // a known drift hop raises the integral step, staged back by drift tracking
    assign shift = gear_shift + {1'b0, boost};

    // the search's result at half an LSB, or a drift hop
    assign filter_load  = loop_load || hop;
    assign filter_value = loop_load ? {loop_load_whole, FractionHalf} : hop_level;

    // the clamp follows the gear's k, 0 to 62 in tracking
    loop_filter filter (
        .clk             (refclk),
        .rst             (loop_rst),
        .early           (early_captured),
        .shift           (shift),
        .k               (k),
        .preset          (manual_fine),
        .preset_fraction (FractionHalf),
        .load            (filter_load),
        .load_value      (filter_value),
        .next_whole      (next_whole),
        .next_fraction   (next_fraction)
    );

    dsm modulator (
        .clk      (refclk),
        .rst      (loop_rst),
        .early    (early_captured),
        .k        (k),
        .whole    (next_whole),
        .fraction (next_fraction),
        .fine     (loop_fine)
    );

    drift_track drift_tracker (
        .clk       (refclk),
        .rst       (rst),
        .forget    (calibrate || !looping),
        .active    (drift && drift_window),
        .tracking  (tracking),
        .level     ({next_whole, next_fraction}),
        .k         (k),
        .band      (loop_band),
        .shift     (gear_shift),
        .band_step (band_step),
        .hop       (hop),
        .hop_up    (hop_up),
        .hop_first (hop_first),
        .hop_level (hop_level),
        .rail      (rail),
        .boost     (boost)
    );

    // codes by source
    assign range = source == SourceLoop ? loop_range
                 : source == SourceSearch ? search_range
                 : manual_range;
    assign band  = source == SourceLoop ? loop_band
                 : source == SourceSearch ? search_band
                 : manual_band;
    assign fine  = source == SourceLoop ? loop_fine
                 : source == SourceSearch ? search_fine
                 : manual_fine;

endmodule
