`timescale 1ns / 1ps

// Unknown outputs of pll_logic after power-up, for Icarus, simulation only
module reset_test;

    localparam int Cycles = 6000;

    logic        refclk = 1'b0;
    logic        fbclk = 1'b0;
    logic        early = 1'b0;
    logic        por = 1'b1;
    logic [3:0]  paddr = 4'h0;
    logic [15:0] pwdata = 16'h0000;
    logic        pwrite = 1'b0;
    logic        pread = 1'b0;
    logic [15:0] prdata;
    logic        pready;
    logic        perr;
    logic [1:0]  range;
    logic [4:0]  band;
    logic [5:0]  fine;
    logic        enable;
    logic [1:0]  mod;
    logic [1:0]  trim;
    logic        lock;
    logic        loss_of_lock;
    logic        cal_fail;
    logic        tracking;

    logic [39:0] outputs;
    int          unknown = 0;
    int          sampled = 0;
    int          enabled_at = -1;
    int          locked_at = -1;
    int          failed_at = -1;

    pll_logic dut (
        .refclk       (refclk),
        .fbclk        (fbclk),
        .early        (early),
        .por          (por),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .pwrite       (pwrite),
        .pread        (pread),
        .prdata       (prdata),
        .pready       (pready),
        .perr         (perr),
        .range        (range),
        .band         (band),
        .fine         (fine),
        .enable       (enable),
        .mod          (mod),
        .trim         (trim),
        .lock         (lock),
        .loss_of_lock (loss_of_lock),
        .cal_fail     (cal_fail),
        .tracking     (tracking)
    );

    // 250 MHz reference from time 0
    always #2.0 refclk = ~refclk;

    // Feedback only while the ring is enabled, 1% a band and 0.1% a fine code from the reference
    // frequency and on it at band 16, code 40, so that the search finds a code and the loop runs on to lock
    real half_period_ns;

    initial begin
        #1.0;
        forever begin
            half_period_ns = 2.0;
            if (!$isunknown(fine) && !$isunknown(band)) begin
                half_period_ns = 2.0 * (1.0 + 0.001 * (40.0 - fine) + 0.01 * (16.0 - band));
            end
            #(half_period_ns);
            fbclk = enable === 1'b1 ? ~fbclk : 1'b0;
        end
    end

    // detector decisions toggling every other cycle, after the rising edge
    always @(posedge refclk) begin
        early <= #0.04 ~early;
    end

    assign outputs = {prdata, pready, perr, range, band, fine, enable, mod, trim, lock, loss_of_lock,
                      cal_fail, tracking};

    initial begin
        repeat (8) @(posedge refclk);
        #1.0;
        por = 1'b0;

        // one start of calibration once the reset is through, then an idle bus
        repeat (4) @(posedge refclk);
        #1.0;
        paddr  = 4'h0;
        pwdata = 16'h0011;
        pwrite = 1'b1;
        @(posedge refclk);
        #1.0;
        pwrite = 1'b0;
    end

    // every output bit at every cycle from the first edge after por falls
    always @(posedge refclk) begin
        #1.0;
        if (por === 1'b0) begin
            sampled = sampled + 1;
            for (int i = 0; i < 40; i++) begin
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                    unknown = unknown + 1;
                end
            end
            if (enabled_at < 0 && enable === 1'b1) begin
                enabled_at = sampled;
            end
            if (locked_at < 0 && lock === 1'b1) begin
                locked_at = sampled;
            end
            if (failed_at < 0 && cal_fail === 1'b1) begin
                failed_at = sampled;
            end
            if (sampled == Cycles) begin
                $display("sampled cycles = %0d, ring enabled at %0d, lock at %0d, cal_fail at %0d",
                         sampled, enabled_at, locked_at, failed_at);
                $display("unknown_outputs = %0d", unknown);
                $finish;
            end
        end
    end

endmodule
