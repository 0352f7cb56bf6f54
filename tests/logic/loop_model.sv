`timescale 1ns / 1fs

// Behavioural loop around pll_logic for the logic bench, simulation only
module loop_model #(
    parameter real CornerSpread    = 1.0,
    parameter real FineLsbHz       = 2.5e6,
    parameter real KickHz          = 0.2e6,
    parameter real DriftHzPerCycle = 0.0,
    parameter int  NoReachBand     = -1,
    parameter real NoReachGapHz    = 60.0e6,
    parameter real EarlyDelayNs    = 0.040
) (
    input  logic       refclk,
    input  logic       enable,
    input  logic [1:0] range,
    input  logic [4:0] band,
    input  logic [5:0] fine,
    input  logic [1:0] mod,
    input  logic [1:0] trim,
    output logic       fbclk,
    output logic       early
);

    localparam real BandBottomHz  = 2.1e9;
    localparam real StepBottomHz  = 97.0e6;
    localparam real StepShrinkHz  = 1.0e6;
    localparam real ReadDelayNs   = 1.0e-6;
    localparam int  HistoryLength = 4096;
    // fbclk's high time, a fraction of the feedback period, as div58 gives it at every modulus
    localparam real FbclkHigh     = 0.5;

    // Knobs, from the parameters; the bench may change them between cycles. The corner scales
    // every bank current, as the bias does, and the drift moves the ring by that many hertz a cycle.
    real corner             = CornerSpread;
    real fine_lsb_hz        = FineLsbHz;
    real kick_hz            = KickHz;
    real drift_hz_per_cycle = DriftHzPerCycle;
    // a drift that scales every bank current, as temperature does, rather than adding an offset
    bit  drift_scales_bank  = 1'b0;
    real offset_hz          = 0.0;
    // bands above no_reach_band are raised so that its top falls short of the next band by the gap
    int  no_reach_band      = NoReachBand;
    real no_reach_gap_hz    = NoReachGapHz;
    // early settles this long after the rising edge; near 2 ns it changes by the capture edge
    real early_delay_ns     = EarlyDelayNs;
    real band_error_hz [0:31];
    bit  early_forced       = 1'b0;
    bit  early_random       = 1'b1;
    bit  early_level        = 1'b0;
    // feedback phase, in cycles, when the ring is released; it sets where each count window falls
    real start_phase        = 0.5;
    // a ring that never starts: fbclk stays low and early low whatever enable does
    bit  feedback_dead      = 1'b0;
    // a ring deaf to its codes: above zero, its frequency whatever range, band and fine say
    real stuck_hz           = 0.0;

    // state seen by the bench
    longint cycle          = 0;
    real    phase          = 0.5;
    real    frequency      = 0.0;
    real    phase_error_ps = 0.0;
    int     divide         = 16;
    bit     running        = 1'b0;
    bit     decision_history [0:HistoryLength-1];

    real range_scale [0:3];
    real band_base_hz [0:31];
    real last_edge_ns;
    real period_ns = 4.0;
    bit  early_now = 1'b0;
    logic [15:0] pattern = 16'hace1;

    // band table at range x1.0, typical corner: 2.1 GHz at band 0, steps 97 MHz shrinking by 1 MHz a band
    initial begin
        range_scale[0] = 0.75;
        range_scale[1] = 1.0;
        range_scale[2] = 1.35;
        range_scale[3] = 1.8;
        band_base_hz[0] = BandBottomHz;
        for (int b = 1; b < 32; b++) begin
            band_base_hz[b] = band_base_hz[b - 1] + StepBottomHz - StepShrinkHz * (b - 1);
        end
        for (int b = 0; b < 32; b++) begin
            band_error_hz[b] = 0.0;
        end
        fbclk = 1'b0;
        early = 1'b0;
        last_edge_ns = 0.0;
    end

    // bank frequency at range x1.0 and the typical corner, fine code as a real
    function automatic real bank_hz(input int b, input real code);
        real hz;
        real overlap;
        hz = band_base_hz[b] + band_error_hz[b] + code * fine_lsb_hz;
        if (no_reach_band >= 0 && no_reach_band < 31 && b > no_reach_band) begin
            overlap = band_base_hz[no_reach_band] + band_error_hz[no_reach_band] + 63.0 * fine_lsb_hz
                    - band_base_hz[no_reach_band + 1] - band_error_hz[no_reach_band + 1];
            hz = hz + (overlap > 0.0 ? overlap : 0.0) + no_reach_gap_hz;
        end
        return hz;
    endfunction

    // ring frequency without the kick
    function automatic real ring_hz(input int r, input int b, input real code);
        if (stuck_hz > 0.0) begin
            return stuck_hz;
        end
        return corner * range_scale[r] * bank_hz(b, code) + offset_hz;
    endfunction

    // kick by trim, slowing the ring when the feedback is early
    function automatic real kick_of(input bit decision);
        real size;
        size = kick_hz * (3.0 + trim) / 4.0;
        return decision ? -size : size;
    endfunction

    // fbclk edges of one segment of constant frequency, from phase start over duration: rising
    // at whole phases, falling FbclkHigh after them
    task automatic place_edges(input real start, input real hz, input real from_ns, input real duration_ns);
        real rate;
        real target;
        real delay;
        bit  rising;
        rate = hz / divide * 1.0e-9;
        if (start - $floor(start) < FbclkHigh) begin
            target = $floor(start) + FbclkHigh;
            rising = 1'b0;
        end else begin
            target = $floor(start) + 1.0;
            rising = 1'b1;
        end
        while (target <= start + rate * duration_ns) begin
            delay = from_ns + (target - start) / rate;
            if (delay < 0.0) begin
                delay = 0.0;
            end
            fbclk <= #(delay) rising;
            target = rising ? target + FbclkHigh : target + 1.0 - FbclkHigh;
            rising = !rising;
        end
    endtask

    // Codes change only at refclk's rising edges and early 40 ps after them, so the feedback phase is
    // integrated once a reference cycle, and that cycle's fbclk edges are placed exactly when it begins.
    always @(posedge refclk) begin
        real edge_ns;
        real fraction;
        real leading_hz;
        real settled_hz;
        bit  decision;

        edge_ns = $realtime;
        if (cycle > 0) begin
            period_ns = edge_ns - last_edge_ns;
        end
        last_edge_ns = edge_ns;

        // codes of this cycle, read after the logic's own update
        #(ReadDelayNs);
        if (drift_scales_bank) begin
            corner = corner * (1.0 + drift_hz_per_cycle / ring_hz(range, band, fine));
        end else begin
            offset_hz = offset_hz + drift_hz_per_cycle;
        end
        divide = 2 * (mod + 5);

        // detector: early when fbclk is high at refclk's rise
        fraction = phase - $floor(phase);
        decision = running && fraction < FbclkHigh;
        if (running) begin
            phase_error_ps = (fraction < 0.5 ? fraction : fraction - 1.0) * divide / frequency * 1.0e12;
        end else begin
            phase_error_ps = 0.0;
        end

        // decisions forced by the bench, pseudo-random or held
        if (early_forced && early_random) begin
            pattern  = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
            decision = pattern[0];
        end else if (early_forced) begin
            decision = early_level;
        end
        decision_history[cycle % HistoryLength] = decision;
        early <= #(early_delay_ns - ReadDelayNs) decision;

        // ring held, dividers in reset, or a ring that never starts
        if (!enable || feedback_dead) begin
            running   = 1'b0;
            phase     = 0.5;
            frequency = 0.0;
            fbclk <= 1'b0;
        end else begin
            if (!running) begin
                running = 1'b1;
                phase   = start_phase;
            end

            // old decision until early settles, then the new one
            leading_hz = ring_hz(range, band, fine) + kick_of(early_now);
            settled_hz = ring_hz(range, band, fine) + kick_of(decision);
            if (leading_hz < 1.0e6) begin
                leading_hz = 1.0e6;
            end
            if (settled_hz < 1.0e6) begin
                settled_hz = 1.0e6;
            end
            place_edges(phase, leading_hz, -ReadDelayNs, early_delay_ns);
            phase = phase + leading_hz / divide * 1.0e-9 * early_delay_ns;
            place_edges(phase, settled_hz, early_delay_ns - ReadDelayNs, period_ns - early_delay_ns);
            phase = phase + settled_hz / divide * 1.0e-9 * (period_ns - early_delay_ns);
            phase = phase - $floor(phase);
            frequency = settled_hz;
        end
        early_now = decision;
        cycle = cycle + 1;
    end

endmodule
