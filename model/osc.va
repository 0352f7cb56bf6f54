// Behavioural oscillator of the model bench: the ring, its DACs, kick, level restorers and dividers

`include "constants.vams"
`include "disciplines.vams"

module osc(range1, range0, band4, band3, band2, band1, band0, fine5, fine4, fine3, fine2, fine1, fine0,
           enable, early, mod1, mod0, vring, fbclk, lead, lag, rate);
    input range1, range0, band4, band3, band2, band1, band0, fine5, fine4, fine3, fine2, fine1, fine0;
    input enable, early, mod1, mod0;
    inout vring;
    output fbclk, lead, lag, rate;
    electrical range1, range0, band4, band3, band2, band1, band0, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical enable, early, mod1, mod0, vring, fbclk, lead, lag, rate;

    // Every fitted curve is a polynomial in x = (V(vring) - vcenter) / vhalf. The ring's current
    // and frequency extend straight outside vlow to vhigh, so start-up levels stay monotonic.
    parameter real vcenter = 0.4 from (0:inf);
    parameter real vhalf = 0.1 from (0:inf);
    parameter real vlow = 0.3 from (0:inf);
    parameter real vhigh = 0.5 from (0:inf);

    // ring: current drawn from vring and frequency, quintic at most
    parameter real current0 = 3e-3;
    parameter real current1 = 3e-3;
    parameter real current2 = 0;
    parameter real current3 = 0;
    parameter real current4 = 0;
    parameter real current5 = 0;
    parameter real frequency0 = 4e9;
    parameter real frequency1 = 1e9;
    parameter real frequency2 = 0;
    parameter real frequency3 = 0;
    parameter real frequency4 = 0;
    parameter real frequency5 = 0;

    // DACs at each range code: band_dac's base and unit step, cubic in x; fine_dac cubic in
    // code / 63 at vcenter, scaled by (1 + droop1 x + droop2 x^2); kick into vring while early
    // is low, linear in x
    parameter real range0_base0 = 0.7e-3, range0_base1 = 0, range0_base2 = 0, range0_base3 = 0;
    parameter real range0_unit0 = 0.1e-3, range0_unit1 = 0, range0_unit2 = 0, range0_unit3 = 0;
    parameter real range0_fine0 = 0, range0_fine1 = 0.2e-3, range0_fine2 = 0, range0_fine3 = 0;
    parameter real range0_droop1 = 0, range0_droop2 = 0;
    parameter real range0_kick0 = 0, range0_kick1 = 0;
    parameter real range1_base0 = 0.9e-3, range1_base1 = 0, range1_base2 = 0, range1_base3 = 0;
    parameter real range1_unit0 = 0.13e-3, range1_unit1 = 0, range1_unit2 = 0, range1_unit3 = 0;
    parameter real range1_fine0 = 0, range1_fine1 = 0.27e-3, range1_fine2 = 0, range1_fine3 = 0;
    parameter real range1_droop1 = 0, range1_droop2 = 0;
    parameter real range1_kick0 = 0, range1_kick1 = 0;
    parameter real range2_base0 = 1.3e-3, range2_base1 = 0, range2_base2 = 0, range2_base3 = 0;
    parameter real range2_unit0 = 0.18e-3, range2_unit1 = 0, range2_unit2 = 0, range2_unit3 = 0;
    parameter real range2_fine0 = 0, range2_fine1 = 0.36e-3, range2_fine2 = 0, range2_fine3 = 0;
    parameter real range2_droop1 = 0, range2_droop2 = 0;
    parameter real range2_kick0 = 0, range2_kick1 = 0;
    parameter real range3_base0 = 1.7e-3, range3_base1 = 0, range3_base2 = 0, range3_base3 = 0;
    parameter real range3_unit0 = 0.23e-3, range3_unit1 = 0, range3_unit2 = 0, range3_unit3 = 0;
    parameter real range3_fine0 = 0, range3_fine1 = 0.46e-3, range3_fine2 = 0, range3_fine3 = 0;
    parameter real range3_droop1 = 0, range3_droop2 = 0;
    parameter real range3_kick0 = 0, range3_kick1 = 0;

    // Drift of every DAC current, as a temperature ramp gives it: each scaled by 1 + drift_rate * ramp,
    // the ramp rising from drift_start to drift_turn, falling to drift_stop and held after it (seconds)
    parameter real drift_rate = 0;
    parameter real drift_start = 0 from [0:inf);
    parameter real drift_turn = 1 from [0:inf);
    parameter real drift_stop = 1 from [0:inf);

    // charge stored against vring, which sets how fast vring follows a code
    parameter real capacitance = 10e-12 from [0:inf);

    // Divider: n (10, 12, 14 or 16) if above 0, else 2 (mod + 5) from the mod input. The first
    // fbclk rise comes start feedback cycles of enabled time after the ring's enable. fbclk is
    // high for high5 to high8 d2 cycles of each modulus 5 to 8, as div58 counts them.
    parameter integer n = 0 from [0:16] exclude (0:10) exclude 11 exclude 13 exclude 15;
    parameter real start = 0.5 from (0:1];
    parameter real high5 = 2.5 from (0:5);
    parameter real high6 = 3 from (0:6);
    parameter real high7 = 3.5 from (0:7);
    parameter real high8 = 4 from (0:8);

    // Reference for the detector and the phase error: its first edge at tref, and the
    // detector's offset (fbclk against refclk at the pins where the decision turns)
    parameter real fref = 250e6 from (0:inf);
    parameter real tref = 25e-12;
    parameter real offset = 0;

    // levels and edges
    parameter real vdd = 0.7 from (0:inf);
    parameter real tedge = 10e-12 from (0:inf);
    parameter real tlead = 10e-15 from (0:inf);

    real v, x, span_x, outside, ring_current, frequency, dac, band, code, codefraction;
    real weight0, weight1, weight2, weight3, high1, high0;
    real divide, phase, behind, on, ramp, modulus1, modulus0, duty, ahead;

    // smooth threshold at vdd/2
    analog function real level;
        input value, supply;
        real value, supply;
        begin
            level = 0.5 * (1 + tanh((value - supply / 2) / (0.02 * supply)));
        end
    endfunction

    analog function real cubic;
        input x, c0, c1, c2, c3;
        real x, c0, c1, c2, c3;
        begin
            cubic = c0 + x * (c1 + x * (c2 + x * c3));
        end
    endfunction

    // Above zero while the fraction of x lies in (0, duty), scaled to x's slope at the edges:
    // a square wave of that duty, smooth for the solver
    analog function real square;
        input x, duty;
        real x, duty;
        begin
            square = (cos(2 * `M_PI * (x - duty / 2)) - cos(`M_PI * duty)) / (2 * `M_PI * sin(`M_PI * duty));
        end
    endfunction

    analog function real quintic;
        input x, c0, c1, c2, c3, c4, c5;
        real x, c0, c1, c2, c3, c4, c5;
        begin
            quintic = c0 + x * (c1 + x * (c2 + x * (c3 + x * (c4 + x * c5))));
        end
    endfunction

    analog function real quintic_slope;
        input x, c1, c2, c3, c4, c5;
        real x, c1, c2, c3, c4, c5;
        begin
            quintic_slope = c1 + x * (2 * c2 + x * (3 * c3 + x * (4 * c4 + x * 5 * c5)));
        end
    endfunction

    analog begin
        v = V(vring);
        x = (v - vcenter) / vhalf;

        // ring, straight outside the fitted span
        if (v < vlow) begin
            span_x = (vlow - vcenter) / vhalf;
        end else if (v > vhigh) begin
            span_x = (vhigh - vcenter) / vhalf;
        end else begin
            span_x = x;
        end
        outside = x - span_x;
        ring_current = quintic(span_x, current0, current1, current2, current3, current4, current5)
                     + outside * quintic_slope(span_x, current1, current2, current3, current4, current5);
        frequency = quintic(span_x, frequency0, frequency1, frequency2, frequency3, frequency4, frequency5)
                  + outside * quintic_slope(span_x, frequency1, frequency2, frequency3, frequency4, frequency5);
        // no negative frequency far below the span
        frequency = 0.5 * (frequency + sqrt(frequency * frequency + 1e14));

        // codes
        high1 = level(V(range1), vdd);
        high0 = level(V(range0), vdd);
        weight0 = (1 - high1) * (1 - high0);
        weight1 = (1 - high1) * high0;
        weight2 = high1 * (1 - high0);
        weight3 = high1 * high0;
        band = 16 * level(V(band4), vdd) + 8 * level(V(band3), vdd) + 4 * level(V(band2), vdd)
             + 2 * level(V(band1), vdd) + level(V(band0), vdd);
        code = 32 * level(V(fine5), vdd) + 16 * level(V(fine4), vdd) + 8 * level(V(fine3), vdd)
             + 4 * level(V(fine2), vdd) + 2 * level(V(fine1), vdd) + level(V(fine0), vdd);
        codefraction = code / 63;
        on = 1 - level(V(early), vdd);

        // drift ramp
        if ($abstime < drift_start) begin
            ramp = 0;
        end else if ($abstime < drift_turn) begin
            ramp = $abstime - drift_start;
        end else if ($abstime < drift_stop) begin
            ramp = 2 * drift_turn - drift_start - $abstime;
        end else begin
            ramp = 2 * drift_turn - drift_start - drift_stop;
        end

        // DAC current into vring at each range code
        dac = (1 + drift_rate * ramp) * (weight0 * (cubic(x, range0_base0, range0_base1, range0_base2, range0_base3)
                + band * cubic(x, range0_unit0, range0_unit1, range0_unit2, range0_unit3)
                + cubic(codefraction, range0_fine0, range0_fine1, range0_fine2, range0_fine3)
                  * (1 + x * (range0_droop1 + x * range0_droop2))
                + on * (range0_kick0 + x * range0_kick1))
            + weight1 * (cubic(x, range1_base0, range1_base1, range1_base2, range1_base3)
                + band * cubic(x, range1_unit0, range1_unit1, range1_unit2, range1_unit3)
                + cubic(codefraction, range1_fine0, range1_fine1, range1_fine2, range1_fine3)
                  * (1 + x * (range1_droop1 + x * range1_droop2))
                + on * (range1_kick0 + x * range1_kick1))
            + weight2 * (cubic(x, range2_base0, range2_base1, range2_base2, range2_base3)
                + band * cubic(x, range2_unit0, range2_unit1, range2_unit2, range2_unit3)
                + cubic(codefraction, range2_fine0, range2_fine1, range2_fine2, range2_fine3)
                  * (1 + x * (range2_droop1 + x * range2_droop2))
                + on * (range2_kick0 + x * range2_kick1))
            + weight3 * (cubic(x, range3_base0, range3_base1, range3_base2, range3_base3)
                + band * cubic(x, range3_unit0, range3_unit1, range3_unit2, range3_unit3)
                + cubic(codefraction, range3_fine0, range3_fine1, range3_fine2, range3_fine3)
                  * (1 + x * (range3_droop1 + x * range3_droop2))
                + on * (range3_kick0 + x * range3_kick1)));

        // vring settles where the ring draws what the DACs give
        I(vring) <+ ring_current - dac + capacitance * ddt(V(vring));

        // Feedback phase in feedback cycles, integrated only while the ring is enabled. A second
        // enable goes on from the held phase; the divider's reset is not modelled.
        if (n > 0) begin
            modulus1 = n >= 14 ? 1 : 0;
            modulus0 = (n == 12 || n == 16) ? 1 : 0;
        end else begin
            modulus1 = level(V(mod1), vdd);
            modulus0 = level(V(mod0), vdd);
        end
        divide = 10 + 4 * modulus1 + 2 * modulus0;
        duty = ((1 - modulus1) * (1 - modulus0) * high5 + (1 - modulus1) * modulus0 * high6
              + modulus1 * (1 - modulus0) * high7 + modulus1 * modulus0 * high8) / (divide / 2);
        phase = idt(level(V(enable), vdd) * frequency / divide, 0) - start;

        // fbclk rises where the phase crosses a whole number and falls duty later, low before
        // the first rise
        V(fbclk) <+ vdd / 2 * (1 + tanh(square(phase, duty) / (frequency / divide * tedge)))
                  * 0.5 * (1 + tanh(40 * (phase + 0.25)));

        // Feedback phase against the ideal reference, in reference cycles, positive when fbclk
        // lags; lag is fbclk's delay in picoseconds (1 V a ps), not wrapped. The detector decides
        // early when fbclk, moved by its offset, is high at the reference edge: lead is that
        // level, read from the slow difference of the two phases, which at each reference edge
        // equals fbclk's phase plus the offset.
        behind = fref * ($abstime - tref) - phase;
        ahead = fref * offset - behind;
        V(lead) <+ vdd / 2 * (1 + tanh(square(ahead, duty) / (fref * tlead)));
        V(lag) <+ behind / fref * 1e12;
        V(rate) <+ frequency * 1e-9;
    end
endmodule
