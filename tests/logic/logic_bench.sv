`timescale 1ns / 1fs

// Self-checking bench of pll_logic closing the loop through loop_model, simulation only
module logic_bench;

    localparam logic [3:0] AddrCtrl        = 4'h0;
    localparam logic [3:0] AddrDivide      = 4'h1;
    localparam logic [3:0] AddrWinRange    = 4'h2;
    localparam logic [3:0] AddrWinBand     = 4'h3;
    localparam logic [3:0] AddrWinFine     = 4'h4;
    localparam logic [3:0] AddrWinFineLast = 4'h5;
    localparam logic [3:0] AddrGain        = 4'h6;
    localparam logic [3:0] AddrMargin      = 4'h7;
    localparam logic [3:0] AddrManual      = 4'h8;
    localparam logic [3:0] AddrStatus      = 4'h9;
    localparam logic [3:0] AddrCodes       = 4'hA;
    localparam logic [3:0] AddrUnmapped    = 4'hB;
    localparam logic [3:0] AddrId          = 4'hF;

    // CTRL words: start with drift tracking, without it, at MANUAL's range, from MANUAL's codes; stop
    localparam logic [15:0] CtrlStart            = 16'h0011;
    localparam logic [15:0] CtrlStartNoDrift     = 16'h0001;
    localparam logic [15:0] CtrlStartRangeFixed  = 16'h0019;
    localparam logic [15:0] CtrlStartManual      = 16'h0005;
    localparam logic [15:0] CtrlStop             = 16'h0012;

    // Budgets in reference cycles. The plan's cold start is 17.3 us (4325 cycles), 21.6 us with one
    // retry; the bring-up driver gives up after 10000.
    localparam int LockLimit  = 10000;
    localparam int HoldCycles = 1024;
    localparam int DriftLimit = 60000;
    localparam int TotalLimit = 2000000;

    // The specification's 25 us from power-up to calibration-fail at the default windows
    localparam int CalFailLimit = 6250;

    localparam real ReferenceHz = 250.0e6;

    logic        refclk = 1'b0;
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
    logic        fbclk;
    logic        early;

    int     failures = 0;
    longint cycles = 0;
    longint por_released = 0;
    longint cal_fail_cycle = 0;
    int     bus_errors = 0;
    int     bus_accesses = 0;
    int     off_edge_changes = 0;
    real    last_rise_ns = 0.0;

    // 250 MHz reference, rising edges at 2 ns + 4k ns
    always #2.0 refclk = ~refclk;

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

    loop_model model (
        .refclk (refclk),
        .enable (enable),
        .range  (range),
        .band   (band),
        .fine   (fine),
        .mod    (mod),
        .trim   (trim),
        .fbclk  (fbclk),
        .early  (early)
    );

    always @(posedge refclk) begin
        cycles <= cycles + 1;
        last_rise_ns = $realtime;
    end

    // outputs change only on refclk's rising edge, except by por's asynchronous assertion
    always @(range or band or fine or enable or mod or trim or lock or loss_of_lock or cal_fail or tracking) begin
        if (por !== 1'b1 && $realtime != last_rise_ns) begin
            off_edge_changes = off_edge_changes + 1;
        end
    end

    always @(posedge refclk) begin
        if (cycles > TotalLimit) begin
            failures = failures + 1;
            $display("check bench_time_out: FAIL (over %0d reference cycles)", TotalLimit);
            $display("failures = %0d", failures);
            $finish;
        end
    end

    // watch of a stretch of cycles: lock drops, loss-of-lock, fine span, wraps, phase error
    bit  watching = 1'b0;
    int  watch_cycles;
    int  watch_lock_low;
    int  watch_loss;
    int  watch_fine_min;
    int  watch_fine_max;
    int  watch_wraps;
    int  watch_last_fine;
    real watch_phase_ps;

    task automatic watch_start();
        watch_cycles    = 0;
        watch_lock_low  = 0;
        watch_loss      = 0;
        watch_fine_min  = 63;
        watch_fine_max  = 0;
        watch_wraps     = 0;
        watch_last_fine = -1;
        watch_phase_ps  = 0.0;
        watching        = 1'b1;
    endtask

    // A wrap is a jump of the fine code across half its range in one cycle.
    always @(posedge refclk) begin
        int code;
        #1;
        if (watching) begin
            watch_cycles = watch_cycles + 1;
            if (lock !== 1'b1) begin
                watch_lock_low = watch_lock_low + 1;
            end
            if (loss_of_lock !== 1'b0) begin
                watch_loss = watch_loss + 1;
            end
            code = fine;
            if (code < watch_fine_min) begin
                watch_fine_min = code;
            end
            if (code > watch_fine_max) begin
                watch_fine_max = code;
            end
            if (watch_last_fine >= 0 && (code - watch_last_fine > 31 || watch_last_fine - code > 31)) begin
                watch_wraps = watch_wraps + 1;
            end
            watch_last_fine = code;
            if (model.phase_error_ps > watch_phase_ps) begin
                watch_phase_ps = model.phase_error_ps;
            end
            if (-model.phase_error_ps > watch_phase_ps) begin
                watch_phase_ps = -model.phase_error_ps;
            end
        end
    end

    task automatic check(input string name, input bit pass, input string detail);
        if (!pass) begin
            failures = failures + 1;
        end
        $display("check %s: %s (%s)", name, pass ? "pass" : "FAIL", detail);
    endtask

    task automatic tick(input int count);
        repeat (count) begin
            @(posedge refclk);
            #1;
        end
    endtask

    // One access: the strobe for one cycle, the answer with pready in the next, pready low after it
    task automatic bus(input bit write, input logic [3:0] address, input logic [15:0] data,
                       output logic [15:0] value, output bit refused);
        @(posedge refclk);
        #1;
        paddr  = address;
        pwdata = data;
        pwrite = write;
        pread  = !write;
        @(posedge refclk);
        #1;
        pwrite = 1'b0;
        pread  = 1'b0;
        bus_accesses = bus_accesses + 1;
        if (pready !== 1'b1 || (perr !== 1'b0 && perr !== 1'b1)) begin
            bus_errors = bus_errors + 1;
        end
        value   = prdata;
        refused = perr === 1'b1;
        @(posedge refclk);
        #1;
        if (pready !== 1'b0) begin
            bus_errors = bus_errors + 1;
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data, output bit refused);
        logic [15:0] ignored;
        bus(1'b1, address, data, ignored, refused);
    endtask

    task automatic read(input logic [3:0] address, output logic [15:0] value, output bit refused);
        bus(1'b0, address, 16'h0000, value, refused);
    endtask

    task automatic model_defaults();
        model.corner             = 1.0;
        model.fine_lsb_hz        = 2.5e6;
        model.kick_hz            = 0.2e6;
        model.drift_hz_per_cycle = 0.0;
        model.drift_scales_bank  = 1'b0;
        model.offset_hz          = 0.0;
        model.no_reach_band      = -1;
        model.no_reach_gap_hz    = 60.0e6;
        model.early_delay_ns     = 0.040;
        model.early_forced       = 1'b0;
        model.early_random       = 1'b1;
        model.early_level        = 1'b0;
        model.start_phase        = 0.5;
        model.feedback_dead      = 1'b0;
        model.stuck_hz           = 0.0;
        for (int b = 0; b < 32; b++) begin
            model.band_error_hz[b] = 0.0;
        end
    endtask

    // por for four cycles, asserted between edges and released after an edge
    task automatic power_up();
        watching = 1'b0;
        pwrite   = 1'b0;
        pread    = 1'b0;
        por      = 1'b1;
        model_defaults();
        tick(4);
        por = 1'b0;
        por_released = cycles;
        tick(2);
    endtask

    function automatic real bank_hz(input int b, input real code);
        return model.bank_hz(b, code);
    endfunction

    function automatic real ring_at(input int r, input int b, input real code);
        return model.ring_hz(r, b, code);
    endfunction

    // the range the search's rule picks on exact counts
    function automatic int expected_range(input real target);
        int r;
        int moved;
        bit kept;
        real low;
        real high;
        r = 1;
        moved = 0;
        kept = 1'b0;
        for (int i = 0; i < 3 && !kept; i++) begin
            low  = ring_at(r, 0, 0.0);
            high = ring_at(r, 31, 63.0);
            if (4.0 * (target - low) < high - low && r > 0 && moved <= 0) begin
                r = r - 1;
                moved = -1;
            end else if (4.0 * (target - low) > 3.0 * (high - low) && r < 3 && moved >= 0) begin
                r = r + 1;
                moved = 1;
            end else begin
                kept = 1'b1;
            end
        end
        return r;
    endfunction

    // where the loop locks in the current band, in fine LSB
    function automatic real lock_point(input real target);
        return (target - ring_at(range, band, 0.0)) / (model.corner * model.range_scale[range] * model.fine_lsb_hz);
    endfunction

    task automatic wait_lock(input int limit, output bit reached, output int used);
        reached = 1'b0;
        used    = 0;
        while (used < limit && !reached && cal_fail !== 1'b1) begin
            tick(1);
            used = used + 1;
            reached = lock === 1'b1;
        end
    endtask

    task automatic start_at(input int n, input logic [15:0] control);
        bit refused;
        write(AddrDivide, 16'(n), refused);
        write(AddrCtrl, control, refused);
    endtask

    // Lock held for a stretch, without a slip, and the accumulator clear of the 2 LSB at each end of
    // the clamp (0 to 62) where drift tracking would step the band.
    task automatic hold_locked(output bit pass, output string detail);
        logic [15:0] codes;
        logic [15:0] status;
        bit refused;
        int code;
        watch_start();
        tick(HoldCycles);
        watching = 1'b0;
        read(AddrCodes, codes, refused);
        read(AddrStatus, status, refused);
        code = codes[12:7];
        pass = watch_lock_low == 0 && watch_loss == 0 && tracking === 1'b1 && status[0] && !status[1]
            && code >= 3 && code <= 59 && watch_fine_min >= 1 && watch_fine_max <= 62
            && watch_phase_ps < 50.0 && watch_wraps == 0;
        detail = $sformatf("range %0d band %0d fine %0d, pins %0d..%0d, lock low %0d of %0d, loss %0d, phase %0.1f ps, tracking %b, status 0x%h",
                           codes[1:0], codes[6:2], code, watch_fine_min, watch_fine_max, watch_lock_low,
                           watch_cycles, watch_loss, watch_phase_ps, tracking, status);
    endtask

    // Design review R2: the target at an edge of band b's share of the band search, where its nearest
    // choice changes, so the lock point lies about half a band step from mid-code
    task automatic cold_start(input string name, input int n, input bit high, input int r, input int b);
        real target;
        real low;
        real high_hz;
        real edge_hz;
        bit reached;
        int used;
        bit pass;
        string detail;
        logic [15:0] status;
        bit refused;
        power_up();
        target = n * ReferenceHz;
        if (high) begin
            low  = bank_hz(b, 32.0);
            high_hz = bank_hz(b + 1, 32.0);
            edge_hz = 0.5 * (low + high_hz) - 0.05 * (high_hz - low);
        end else begin
            low  = bank_hz(b - 1, 32.0);
            high_hz = bank_hz(b, 32.0);
            edge_hz = 0.5 * (low + high_hz) + 0.05 * (high_hz - low);
        end
        model.corner = target / (model.range_scale[r] * edge_hz);
        start_at(n, CtrlStart);
        wait_lock(LockLimit, reached, used);
        if (!reached) begin
            read(AddrStatus, status, refused);
            check(name, 1'b0, $sformatf("no lock in %0d cycles, corner %0.3f, codes %0d/%0d/%0d, lock point %0.1f, status 0x%h",
                                        LockLimit, model.corner, range, band, fine, lock_point(target), status));
        end else begin
            hold_locked(pass, detail);
            check(name, pass && mod == n / 2 - 5,
                  $sformatf("corner %0.3f, edge of band %0d at range %0d (rule gives %0d), lock at %0d cycles, lock point %0.1f, %s",
                            model.corner, b, r, expected_range(target), used, lock_point(target), detail));
        end
    endtask

    // The lock point on a whole code, where the modulator's output stays on one code for long runs
    // and only the kick turns the detector's sign.
    task automatic cold_start_whole_code();
        real target;
        bit reached;
        int used;
        bit pass;
        string detail;
        power_up();
        target = 16 * ReferenceHz;
        model.corner = target / bank_hz(20, 24.0);
        start_at(16, CtrlStart);
        wait_lock(LockLimit, reached, used);
        if (!reached) begin
            check("cold_start_whole_code", 1'b0, $sformatf("no lock in %0d cycles, codes %0d/%0d/%0d, lock point %0.2f",
                                                          LockLimit, range, band, fine, lock_point(target)));
        end else begin
            hold_locked(pass, detail);
            check("cold_start_whole_code", pass, $sformatf("lock at %0d cycles, lock point %0.2f, %s", used, lock_point(target), detail));
        end
    endtask

    // calibration fail: flag up, no lock, ring left on at the codes that CODES shows
    bit    last_cal_fail_pass;
    string last_cal_fail_detail;

    task automatic expect_cal_fail(input string name, input string setting, input int already);
        logic [15:0] codes;
        logic [15:0] status;
        bit refused;
        int used;
        bit locked;
        bit moved;
        int held_range;
        int held_band;
        int held_fine;
        used = already;
        locked = 1'b0;
        while (used < LockLimit && cal_fail !== 1'b1) begin
            tick(1);
            used = used + 1;
            locked = locked || lock === 1'b1;
        end
        cal_fail_cycle = cycles - por_released;
        held_range = range;
        held_band  = band;
        held_fine  = fine;
        moved = 1'b0;
        repeat (64) begin
            tick(1);
            locked = locked || lock === 1'b1;
            moved = moved || range != held_range || band != held_band || fine != held_fine;
        end
        read(AddrCodes, codes, refused);
        read(AddrStatus, status, refused);
        last_cal_fail_pass = cal_fail === 1'b1 && !locked && enable === 1'b1 && !moved && status[2] && !status[3]
                          && codes[1:0] == range && codes[6:2] == band && codes[12:7] == fine;
        last_cal_fail_detail = $sformatf("%scal_fail %b after %0d cycles (%0d from por), lock seen %b, enable %b, codes %0d/%0d/%0d, pins %0d/%0d/%0d, moved %b, status 0x%h",
                                         setting, cal_fail, used, cal_fail_cycle, locked, enable, codes[1:0], codes[6:2], codes[12:7],
                                         range, band, fine, moved, status);
        if (name != "") begin
            check(name, last_cal_fail_pass, last_cal_fail_detail);
        end
    endtask

    // a target above band 31 at a fixed range, failed within the specification's time
    task automatic no_reach_top();
        bit refused;
        power_up();
        write(AddrManual, {3'd0, 6'd32, 5'd16, 2'd0}, refused);
        start_at(16, CtrlStartRangeFixed);
        expect_cal_fail("", "range fixed at x0.75, target 4.0 GHz above band 31; ", 0);
        check("no_reach_top", last_cal_fail_pass && cal_fail_cycle <= CalFailLimit,
              $sformatf("%s; limit %0d from por", last_cal_fail_detail, CalFailLimit));
    endtask

    // A target below band 0 at a fixed range: the band search probes no lower than band 1, so only
    // a fine retry reaches band 0, where every code counts fast too. It must still fail within the
    // specification's time.
    task automatic no_reach_bottom();
        bit refused;
        power_up();
        model.corner = 2.9e9 / (model.range_scale[3] * bank_hz(0, 0.0));
        write(AddrManual, {3'd0, 6'd32, 5'd16, 2'd3}, refused);
        start_at(10, CtrlStartRangeFixed);
        expect_cal_fail("", $sformatf("range fixed at x1.8, band 0 at fine 0 %0.2f GHz, target 2.5 GHz below it; ",
                                      ring_at(3, 0, 0.0) * 1.0e-9), 0);
        check("no_reach_bottom", last_cal_fail_pass && cal_fail_cycle <= CalFailLimit,
              $sformatf("%s; limit %0d from por", last_cal_fail_detail, CalFailLimit));
    endtask

    // a target in the gap above a band that the next band does not reach down to, failed within the
    // specification's time
    task automatic no_reach_gap();
        real target;
        power_up();
        target = 14 * ReferenceHz;
        model.no_reach_band = 14;
        model.no_reach_gap_hz = 40.0e6;
        model.corner = target / (bank_hz(14, 63.0) + 0.5 * model.no_reach_gap_hz);
        start_at(14, CtrlStart);
        expect_cal_fail("", $sformatf("band 14's top 40 MHz short of band 15, target in its middle, corner %0.3f; ", model.corner), 0);
        check("no_reach_gap", last_cal_fail_pass && cal_fail_cycle <= CalFailLimit,
              $sformatf("%s; limit %0d from por", last_cal_fail_detail, CalFailLimit));
    endtask

    // A ring that never starts counts 0 in every window, so every search ties; a start must still
    // end in calibration fail: from the range step, with early held high, at a fixed range, and
    // with the smallest fine margin, which accepts a fine result next to a rail.
    task automatic dead_ring();
        int divide [0:3];
        logic [15:0] control [0:3];
        string setting [0:3];
        bit all;
        int passed;
        string notes;
        bit refused;
        divide[0] = 16;
        divide[1] = 12;
        divide[2] = 10;
        divide[3] = 16;
        control[0] = CtrlStart;
        control[1] = CtrlStart;
        control[2] = CtrlStartRangeFixed;
        control[3] = CtrlStart;
        setting[0] = "N 16: ";
        setting[1] = "N 12, early high: ";
        setting[2] = "N 10, range fixed at x0.75: ";
        setting[3] = "N 16, margin 1: ";
        all = 1'b1;
        passed = 0;
        notes = "";
        for (int i = 0; i < 4; i++) begin
            power_up();
            model.feedback_dead = 1'b1;
            model.early_forced  = i == 1;
            model.early_random  = 1'b0;
            model.early_level   = 1'b1;
            write(AddrManual, {3'd0, 6'd32, 5'd16, 2'd0}, refused);
            if (i == 3) begin
                write(AddrMargin, 16'd1, refused);
            end
            start_at(divide[i], control[i]);
            expect_cal_fail("", setting[i], 0);
            all = all && last_cal_fail_pass;
            passed = passed + last_cal_fail_pass;
            notes = {notes, "; ", last_cal_fail_detail};
        end
        check("dead_ring", all, $sformatf("no feedback clock, %0d of 4 pass%s", passed, notes));
    endtask

    // A ring deaf to its codes counts the same in every window; a start must end in calibration
    // fail whether that count lies far below the target, on it or far above it, and on the target
    // with the smallest fine margin.
    task automatic stuck_ring();
        real stuck [0:4];
        bit all;
        int passed;
        string notes;
        string margin_note;
        bit refused;
        stuck[0] = 1.0e9;
        stuck[1] = 16 * ReferenceHz;
        stuck[2] = 16 * ReferenceHz + 0.6 * model.fine_lsb_hz;
        stuck[3] = 6.0e9;
        stuck[4] = 16 * ReferenceHz;
        all = 1'b1;
        passed = 0;
        notes = "";
        for (int i = 0; i < 5; i++) begin
            power_up();
            model.stuck_hz = stuck[i];
            margin_note = "";
            if (i == 4) begin
                write(AddrMargin, 16'd1, refused);
                margin_note = ", margin 1";
            end
            start_at(16, CtrlStart);
            expect_cal_fail("", $sformatf("ring at %0.4f GHz%s: ", stuck[i] * 1.0e-9, margin_note), 0);
            all = all && last_cal_fail_pass;
            passed = passed + last_cal_fail_pass;
            notes = {notes, "; ", last_cal_fail_detail};
        end
        check("stuck_ring", all, $sformatf("target 4 GHz, %0d of 5 pass%s", passed, notes));
    endtask

    // Design review R18: a fine result within one count of a rail, as 4 and 59 are, whose lock point
    // lies at 1.2 or 62.1. With the band search at fine 32 and the nearest count kept, a static bank
    // leaves such a lock point only in band 1, below which the binary search probes no band, and in
    // band 31, above which there is none; the range is fixed at x1.0 so that the range rule does not
    // move the target away from either end. Band 1 must retry in band 0 and lock there, at four
    // phases of the ring's release, which move the counts' rounding; band 31 must fail calibration.
    // Band 0 sits half an LSB high, so that its lock point is not a whole code.
    task automatic rail_result(input bit high, input real start_phase, output bit pass, output string detail);
        real target;
        real point;
        int used;
        int result;
        int chosen;
        bit entered;
        bit stepped;
        bit reached;
        bit refused;
        power_up();
        target = 16 * ReferenceHz;
        chosen = high ? 31 : 1;
        point = high ? 62.1 : 1.2;
        model.band_error_hz[0] = 0.5 * model.fine_lsb_hz;
        model.corner = target / bank_hz(chosen, point);
        model.start_phase = start_phase;
        write(AddrManual, {3'd0, 6'd32, 5'd16, 2'd1}, refused);
        start_at(16, CtrlStartRangeFixed);

        // band search at fine 32, then the fine search from the band it chose
        used = 0;
        while (used < LockLimit && fine != 32) begin
            tick(1);
            used = used + 1;
        end
        while (used < LockLimit && fine == 32) begin
            tick(1);
            used = used + 1;
        end
        entered = used < LockLimit && band == chosen;

        // the search's last probe before the band steps or calibration ends
        result = -1;
        stepped = 1'b0;
        while (used < LockLimit && !stepped && lock !== 1'b1 && cal_fail !== 1'b1) begin
            result = fine;
            tick(1);
            used = used + 1;
            stepped = band != chosen;
        end
        if (high) begin
            reached = cal_fail === 1'b1;
            expect_cal_fail("", "", used);
            pass = entered && !stepped && reached && result > 56 && last_cal_fail_pass;
            detail = $sformatf("lock point %0.1f in band %0d, entered %b, last probe %0d, %s",
                               point, chosen, entered, result, last_cal_fail_detail);
        end else begin
            wait_lock(LockLimit - used, reached, used);
            if (!entered || !stepped || !reached) begin
                pass = 1'b0;
                detail = $sformatf("start phase %0.2f: fine search entered %b in band %0d, band stepped %b (last probe %0d), lock %b, cal_fail %b, codes %0d/%0d/%0d",
                                   start_phase, entered, chosen, stepped, result, reached, cal_fail, range, band, fine);
            end else begin
                hold_locked(pass, detail);
                pass = pass && result < 7 && band == chosen - 1;
                detail = $sformatf("start phase %0.2f: lock point %0.1f in band %0d, last probe %0d, retry to band %0d, lock point there %0.1f, %s",
                                   start_phase, point, chosen, result, band, lock_point(target), detail);
            end
        end
    endtask

    task automatic rail_results();
        bit pass;
        bit all;
        int passed;
        string detail;
        string notes;
        all = 1'b1;
        passed = 0;
        notes = "";
        for (int i = 0; i < 4; i++) begin
            rail_result(1'b0, 0.125 + 0.25 * i, pass, detail);
            all = all && pass;
            passed = passed + pass;
            if (!pass || i == 0) begin
                notes = {notes, "; ", detail};
            end
        end
        check("fine_result_low_rail", all, $sformatf("%0d of 4 pass%s", passed, notes));
        rail_result(1'b1, 0.5, pass, detail);
        check("fine_result_high_rail", pass, detail);
    endtask

    // Design review R17 and R5: a drift forces a hop across a boundary missing from the table, whose
    // step is two counts of the last fine window larger than the steps the search measured; then it
    // reverses, and the hop back crosses the same boundary, now known. The drift runs at a fifth of
    // the tracking integral's slew between the hops, to keep the run short, and at 1.5% of it from
    // 2 LSB before each hop, so that the hop learned at the first crossing carries little of it.
    task automatic drift_to_hop(input real fast, input real slow, input bit up, output int used);
        int near;
        model.drift_hz_per_cycle = fast;
        near = 0;
        used = 0;
        while (used < DriftLimit && near == 0) begin
            tick(1);
            used = used + 1;
            near = up ? fine >= 60 : fine <= 2;
        end
        model.drift_hz_per_cycle = slow;
        near = band;
        while (used < DriftLimit && band == near) begin
            tick(1);
            used = used + 1;
        end
    endtask

    task automatic drift_hops();
        real target;
        real two_counts;
        bit reached;
        int used;
        int first_band;
        power_up();
        target = 16 * ReferenceHz;
        two_counts = 2.0 * 16 * ReferenceHz / 512.0;
        for (int b = 0; b <= 15; b++) begin
            model.band_error_hz[b] = -two_counts;
        end
        model.corner = target / bank_hz(16, 20.5);
        start_at(16, CtrlStart);
        wait_lock(LockLimit, reached, used);
        first_band = band;
        if (!reached || first_band != 16) begin
            check("drift_first_crossing", 1'b0, $sformatf("no lock in band 16 to start from: lock %b after %0d cycles, codes %0d/%0d/%0d",
                                                          reached, used, range, band, fine));
            check("drift_known_boundary", 1'b0, "not reached");
        end else begin
            tick(256);
            drift_across();
        end
    endtask

    task automatic drift_across();
        real two_counts;
        real slew;
        int used;
        int first_band;
        two_counts = 2.0 * 16 * ReferenceHz / 512.0;
        first_band = band;

        // the ring speeds up, every bank current with it
        model.drift_scales_bank = 1'b1;
        slew = model.corner * model.range_scale[range] * model.fine_lsb_hz * 4.0 / 1024.0;
        watch_start();
        drift_to_hop(0.2 * slew, 0.015 * slew, 1'b0, used);
        watching = 1'b0;
        if (band == first_band) begin
            check("drift_first_crossing", 1'b0, $sformatf("no hop in %0d cycles of drift, fine %0d", DriftLimit, fine));
            check("drift_known_boundary", 1'b0, "not reached");
        end else begin
            drift_back(first_band, used, watch_loss, two_counts, slew);
        end
    endtask

    task automatic drift_back(input int first_band, input int used, input int loss_seen, input real two_counts, input real slew);
        int lock_fell;
        int relock;
        logic [15:0] codes;
        bit refused;

        // first crossing: lock lowered, loss-of-lock held low, lock again in the new band
        lock_fell = 0;
        relock = -1;
        for (int i = 0; i < 4000 && relock < 0; i++) begin
            tick(1);
            loss_seen = loss_seen + (loss_of_lock === 1'b1);
            if (lock !== 1'b1) begin
                lock_fell = lock_fell + 1;
            end else if (lock_fell > 0) begin
                relock = i;
            end
        end
        watch_start();
        tick(256);
        watching = 1'b0;
        read(AddrCodes, codes, refused);
        check("drift_first_crossing",
              band == first_band - 1 && lock_fell > 0 && relock >= 0 && loss_seen == 0 && watch_lock_low == 0
              && watch_loss == 0 && codes[12:7] >= 3 && codes[12:7] <= 59,
              $sformatf("hop %0d to %0d after %0d cycles of drift; step there %0.1f LSB, %0.1f LSB (two counts) over the searched steps; lock low %0d cycles, again after %0d, loss-of-lock %0d cycles, fine %0d",
                        first_band, band, used,
                        (bank_hz(first_band, 0.0) - bank_hz(first_band - 1, 0.0)) / model.fine_lsb_hz,
                        two_counts / model.fine_lsb_hz, lock_fell, relock, loss_seen + watch_loss, codes[12:7]));

        // the drift reverses; the hop back crosses a boundary now in the table
        first_band = band;
        watch_start();
        drift_to_hop(-0.2 * slew, -0.015 * slew, 1'b1, used);
        tick(1024);
        watching = 1'b0;
        model.drift_hz_per_cycle = 0.0;
        read(AddrCodes, codes, refused);
        check("drift_known_boundary",
              band == first_band + 1 && watch_lock_low == 0 && watch_loss == 0 && watch_phase_ps < 200.0
              && codes[12:7] >= 3 && codes[12:7] <= 59,
              $sformatf("hop %0d to %0d after %0d cycles of reversed drift; lock low %0d of %0d cycles, loss-of-lock %0d, largest phase error %0.1f ps, fine %0d",
                        first_band, band, used, watch_lock_low, watch_cycles, watch_loss, watch_phase_ps, codes[12:7]));
    endtask

    // Design review R7: the detector held on one side drives the accumulator to a rail and keeps it there
    task automatic rail(input string name, input bit high, input int settle, input int hold);
        int used;
        model.early_forced = 1'b1;
        model.early_random = 1'b0;
        model.early_level  = !high;
        used = 0;
        while (used < settle && (high ? fine < 62 : fine > 1)) begin
            tick(1);
            used = used + 1;
        end
        watch_start();
        tick(hold);
        watching = 1'b0;
        check(name, used < settle && watch_wraps == 0 && (high ? watch_fine_min >= 56 : watch_fine_max <= 7),
              $sformatf("rail reached after %0d cycles, fine %0d..%0d over the next %0d cycles, %0d wraps",
                        used, watch_fine_min, watch_fine_max, watch_cycles, watch_wraps));
    endtask

    task automatic rails();
        bit refused;
        bit reached;
        int used;

        // tracking gear, no drift hops; the tracking integral crosses the bank in about 16000 cycles
        power_up();
        model.corner = 16 * ReferenceHz / bank_hz(20, 32.5);
        start_at(16, CtrlStartNoDrift);
        used = 0;
        while (used < LockLimit && tracking !== 1'b1) begin
            tick(1);
            used = used + 1;
        end
        reached = tracking === 1'b1;
        if (!reached) begin
            check("rail_high_tracking", 1'b0, $sformatf("no tracking gear in %0d cycles", LockLimit));
            check("rail_low_tracking", 1'b0, "not reached");
        end else begin
            rail("rail_high_tracking", 1'b1, 20000, 4000);
            rail("rail_low_tracking", 1'b0, 20000, 4000);
        end

        // acquisition gear at k = 3 from manual codes; a held sign never settles
        power_up();
        model.corner = 16 * ReferenceHz / bank_hz(20, 32.0);
        write(AddrGain, {4'd0, 2'd1, 4'd2, 4'd8, 2'd3}, refused);
        write(AddrManual, {3'd0, 6'd32, 5'd20, 2'd1}, refused);
        start_at(16, CtrlStartManual);
        rail("rail_high_acquisition", 1'b1, 2000, 4000);
        rail("rail_low_acquisition", 1'b0, 2000, 4000);
    endtask

    // por and stop during the calibration, then a clean start
    task automatic reset_during_calibration();
        bit reached;
        int used;
        bit pass;
        bit quiet;
        string detail;
        logic [15:0] value;
        logic [15:0] status;
        bit refused;
        power_up();
        model.corner = 1.05;
        start_at(12, CtrlStart);
        tick(1500);
        read(AddrStatus, status, refused);
        @(posedge refclk);
        #1.5;
        por = 1'b1;
        #0.1;
        quiet = enable === 1'b0 && lock === 1'b0 && loss_of_lock === 1'b0 && cal_fail === 1'b0
             && tracking === 1'b0 && range === 2'd1 && band === 5'd16 && fine === 6'd32
             && mod === 2'd3 && trim === 2'd1;
        tick(3);
        por = 1'b0;
        tick(2);
        read(AddrDivide, value, refused);
        quiet = quiet && value == 16 && enable === 1'b0 && fine === 6'd32;
        model_defaults();
        model.corner = 1.05;
        start_at(12, CtrlStart);
        wait_lock(LockLimit, reached, used);
        if (reached) begin
            hold_locked(pass, detail);
        end else begin
            pass = 1'b0;
            detail = "no lock";
        end
        check("reset_during_calibration", status[3] && quiet && reached && pass,
              $sformatf("por in state %0d, outputs at reset values under it %b, DIVIDE %0d after it, lock %0d cycles after the restart, %s",
                        status[8:5], quiet, value, used, detail));

        // stop in the middle of the fine search
        start_at(12, CtrlStart);
        tick(2800);
        read(AddrStatus, status, refused);
        write(AddrCtrl, CtrlStop, refused);
        tick(2);
        quiet = !refused && enable === 1'b0 && lock === 1'b0 && loss_of_lock === 1'b0 && cal_fail === 1'b0;
        tick(50);
        quiet = quiet && enable === 1'b0;
        start_at(12, CtrlStart);
        wait_lock(LockLimit, reached, used);
        if (reached) begin
            hold_locked(pass, detail);
        end else begin
            pass = 1'b0;
            detail = "no lock";
        end
        check("stop_during_calibration", status[3] && quiet && reached && pass,
              $sformatf("stop in state %0d, ring off and flags low after it %b, lock %0d cycles after the restart, %s",
                        status[8:5], quiet, used, detail));
    endtask

    // a new N while locked restarts the search without loss-of-lock
    task automatic divide_change();
        bit reached;
        int used;
        power_up();
        model.corner = 0.95;
        start_at(16, CtrlStart);
        wait_lock(LockLimit, reached, used);
        if (!reached) begin
            check("divide_change_locked", 1'b0, "no first lock at N = 16");
        end else begin
            divide_relock();
        end
    endtask

    task automatic divide_relock();
        bit reached;
        int used;
        int dropped;
        int loss_seen;
        bit pass;
        string detail;
        bit refused;
        tick(256);
        write(AddrDivide, 16'd12, refused);
        dropped = -1;
        loss_seen = 0;
        used = 0;
        while (used < 16 && dropped < 0) begin
            if (lock !== 1'b1) begin
                dropped = used;
            end
            tick(1);
            used = used + 1;
        end
        used = 0;
        reached = 1'b0;
        while (used < LockLimit && !reached && cal_fail !== 1'b1) begin
            tick(1);
            used = used + 1;
            loss_seen = loss_seen + (loss_of_lock === 1'b1);
            reached = lock === 1'b1;
        end
        if (reached) begin
            hold_locked(pass, detail);
        end else begin
            pass = 1'b0;
            detail = "no lock";
        end
        check("divide_change_locked", !refused && dropped >= 0 && loss_seen == 0 && reached && pass && mod == 2'd1,
              $sformatf("lock dropped %0d cycles after the write, loss-of-lock %0d cycles, lock again after %0d, mod %0d, %s",
                        dropped, loss_seen, used, mod, detail));
    endtask

    // refused writes change nothing; legal ones are taken
    task automatic registers();
        logic [15:0] value;
        logic [15:0] kept;
        bit refused;
        bit pass;
        bit taken;
        string detail;
        power_up();

        pass = 1'b1;
        write(AddrDivide, 16'd11, refused);
        pass = pass && refused;
        write(AddrDivide, 16'd13, refused);
        pass = pass && refused;
        read(AddrDivide, value, refused);
        check("refused_divide_odd", pass && value == 16 && mod == 2'd3 && enable === 1'b0,
              $sformatf("N 11 and 13 refused %b, DIVIDE %0d, mod %0d", pass, value, mod));

        pass = 1'b1;
        write(AddrDivide, 16'd8, refused);
        pass = pass && refused;
        write(AddrDivide, 16'd18, refused);
        pass = pass && refused;
        write(AddrDivide, 16'd0, refused);
        pass = pass && refused;
        write(AddrDivide, 16'd30, refused);
        pass = pass && refused;
        read(AddrDivide, value, refused);
        check("refused_divide_range", pass && value == 16 && mod == 2'd3,
              $sformatf("N 8, 18, 0 and 30 refused %b, DIVIDE %0d", pass, value));

        pass = 1'b1;
        for (int a = AddrWinRange; a <= AddrWinFineLast; a++) begin
            read(4'(a), kept, refused);
            write(4'(a), 16'h0000, refused);
            pass = pass && refused;
            write(4'(a), 16'hfc00, refused);
            pass = pass && refused;
            read(4'(a), value, refused);
            pass = pass && value == kept;
        end
        check("refused_window_zero", pass, "zero windows refused in all four window registers, values unchanged");

        pass = 1'b1;
        read(AddrStatus, kept, refused);
        write(AddrStatus, 16'hffff, refused);
        pass = pass && refused;
        read(AddrStatus, value, refused);
        pass = pass && value == kept;
        read(AddrCodes, kept, refused);
        write(AddrCodes, 16'h0000, refused);
        pass = pass && refused;
        read(AddrCodes, value, refused);
        pass = pass && value == kept;
        write(AddrId, 16'h0000, refused);
        pass = pass && refused;
        read(AddrId, value, refused);
        pass = pass && value == 16'h5c10 && !refused;
        check("refused_read_only", pass && enable === 1'b0, $sformatf("STATUS, CODES and ID writes refused and unchanged, ID 0x%h", value));

        pass = 1'b1;
        write(AddrUnmapped, 16'h0001, refused);
        pass = pass && refused;
        read(AddrUnmapped, value, refused);
        pass = pass && refused;
        read(AddrGain, kept, refused);
        write(AddrGain, {4'd0, 2'd1, 4'd2, 4'd8, 2'd0}, refused);
        pass = pass && refused;
        write(AddrGain, {4'd0, 2'd1, 4'd4, 4'd4, 2'd2}, refused);
        pass = pass && refused;
        write(AddrGain, {4'd0, 2'd1, 4'd5, 4'd4, 2'd2}, refused);
        pass = pass && refused;
        read(AddrGain, value, refused);
        pass = pass && value == kept;
        write(AddrMargin, 16'd0, refused);
        pass = pass && refused;
        write(AddrMargin, 16'd25, refused);
        pass = pass && refused;
        read(AddrMargin, value, refused);
        pass = pass && value == 7;
        write(AddrCtrl, 16'h0003, refused);
        pass = pass && refused;
        tick(4);
        check("refused_other", pass && enable === 1'b0 && lock === 1'b0,
              "unmapped address, k = 0, shift_acq not above shift_trk, margin 0 and 25, start with stop: refused, nothing started");

        taken = 1'b1;
        write(AddrDivide, 16'd10, refused);
        taken = taken && !refused;
        read(AddrDivide, value, refused);
        taken = taken && value == 10 && mod == 2'd0;
        write(AddrWinFine, 16'd1023, refused);
        taken = taken && !refused;
        read(AddrWinFine, value, refused);
        taken = taken && value == 1023;
        write(AddrGain, {4'd0, 2'd3, 4'd1, 4'd9, 2'd3}, refused);
        taken = taken && !refused;
        read(AddrGain, value, refused);
        taken = taken && value == {4'd0, 2'd3, 4'd1, 4'd9, 2'd3} && trim == 2'd3;
        write(AddrMargin, 16'd24, refused);
        taken = taken && !refused;
        write(AddrManual, {3'd0, 6'd63, 5'd31, 2'd3}, refused);
        taken = taken && !refused;
        read(AddrManual, value, refused);
        taken = taken && value == {3'd0, 6'd63, 5'd31, 2'd3};
        read(AddrId, value, refused);
        taken = taken && value == 16'h5c10 && !refused;
        check("legal_writes", taken, "DIVIDE 10, WIN_FINE 1023, GAIN, MARGIN 24, MANUAL taken and read back; ID 0x5C10");
    endtask

    // Design review R8: the lag in reference cycles from a decision to the fine code's proportional
    // step, with the decisions pseudo-random and the integral step at its smallest
    task automatic capture_lag(input real delay_ns, output int lag, output int agreement);
        int codes [0:63];
        longint first_cycle;
        int used;
        int score;
        bit refused;
        power_up();
        model.early_forced   = 1'b1;
        model.early_delay_ns = delay_ns;
        write(AddrGain, {4'd0, 2'd1, 4'd0, 4'd1, 2'd2}, refused);
        write(AddrManual, {3'd0, 6'd32, 5'd16, 2'd1}, refused);
        start_at(16, CtrlStartManual);
        used = 0;
        while (used < 1000 && fine == 32) begin
            tick(1);
            used = used + 1;
        end
        first_cycle = model.cycle - 1;
        for (int i = 0; i < 40; i++) begin
            codes[i] = fine;
            tick(1);
        end
        lag = -1;
        agreement = 0;
        for (int l = 0; l <= 4; l++) begin
            score = 0;
            for (int i = 4; i < 40; i++) begin
                score = score + ((codes[i] < 33) == model.decision_history[(first_cycle + i - l) % 4096]);
            end
            if (score > agreement) begin
                agreement = score;
                lag = l;
            end
        end
    endtask

    task automatic capture_edge();
        int lag_early;
        int lag_before;
        int lag_after;
        int agree_early;
        int agree_before;
        int agree_after;
        capture_lag(0.040, lag_early, agree_early);
        capture_lag(1.990, lag_before, agree_before);
        capture_lag(2.010, lag_after, agree_after);
        check("capture_falling_edge",
              lag_early == lag_before && lag_after == lag_before + 1
              && agree_early >= 34 && agree_before >= 34 && agree_after >= 34,
              $sformatf("early settling 40 ps, 10 ps before and 10 ps after the falling edge acts after %0d, %0d and %0d cycles (%0d, %0d, %0d of 36 agree)",
                        lag_early, lag_before, lag_after, agree_early, agree_before, agree_after));
    endtask

    initial begin
        power_up();

        registers();

        cold_start("cold_start_n10_low", 10, 1'b0, 0, 13);
        cold_start("cold_start_n10_high", 10, 1'b1, 0, 6);
        cold_start("cold_start_n12_low", 12, 1'b0, 1, 9);
        cold_start("cold_start_n12_high", 12, 1'b1, 1, 20);
        cold_start("cold_start_n14_low", 14, 1'b0, 1, 15);
        cold_start("cold_start_n14_high", 14, 1'b1, 2, 12);
        cold_start("cold_start_n16_low", 16, 1'b0, 1, 21);
        cold_start("cold_start_n16_high", 16, 1'b1, 1, 12);
        cold_start_whole_code();

        no_reach_top();
        no_reach_bottom();
        no_reach_gap();
        dead_ring();
        stuck_ring();

        rail_results();

        drift_hops();

        rails();

        reset_during_calibration();

        divide_change();

        capture_edge();

        check("codes_on_rising_edge", off_edge_changes == 0,
              $sformatf("%0d output changes away from a rising edge of refclk", off_edge_changes));
        check("bus_protocol", bus_errors == 0 && bus_accesses > 0,
              $sformatf("%0d of %0d accesses without a one-cycle pready in the next cycle", bus_errors, bus_accesses));

        $display("reference cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
