// Behavioural ring, level restorers and dividers for the settling run: the current that the
// transistor ring draws from vring and the frequency it runs at, both fitted against vring

`include "constants.vams"
`include "disciplines.vams"

module ring_model(vring, fbclk, drift);
    inout vring;
    output fbclk, drift;
    electrical vring, fbclk, drift;

    // Fitted span and polynomials in (V(vring) - vcenter), with straight extensions outside
    // the span so that start-up levels stay monotonic
    parameter real vcenter = 0.4 from (0:inf);
    parameter real vlow = 0.35 from (0:inf);
    parameter real vhigh = 0.45 from (0:inf);
    parameter real current0 = 1e-3;
    parameter real current1 = 1e-2;
    parameter real current2 = 0;
    parameter real current3 = 0;
    parameter real frequency0 = 4e9;
    parameter real frequency1 = 1e10;
    parameter real frequency2 = 0;
    parameter real frequency3 = 0;

    // charge that the ring stores against vring, beyond its own wire load
    parameter real capacitance = 0 from [0:inf);

    // divider and reference frame
    parameter integer n = 16 from [1:inf);
    parameter real fnominal = 4e9 from (0:inf);
    parameter real phase0 = 0;

    // feedback clock levels and edges
    parameter real vdd = 0.7 from (0:inf);
    parameter real tedge = 15e-12 from (0:inf);

    real v, offset, span_offset, frequency, current, cycles, phase, half_cycles, distance;

    analog function real cubic;
        input x, c0, c1, c2, c3;
        real x, c0, c1, c2, c3;
        begin
            cubic = c0 + x * (c1 + x * (c2 + x * c3));
        end
    endfunction

    analog function real slope;
        input x, c1, c2, c3;
        real x, c1, c2, c3;
        begin
            slope = c1 + x * (2 * c2 + x * 3 * c3);
        end
    endfunction

    analog begin
        v = V(vring);
        if (v < vlow) begin
            span_offset = vlow - vcenter;
            offset = v - vlow;
        end else if (v > vhigh) begin
            span_offset = vhigh - vcenter;
            offset = v - vhigh;
        end else begin
            span_offset = v - vcenter;
            offset = 0;
        end
        current = cubic(span_offset, current0, current1, current2, current3)
                + offset * slope(span_offset, current1, current2, current3);
        frequency = cubic(span_offset, frequency0, frequency1, frequency2, frequency3)
                  + offset * slope(span_offset, frequency1, frequency2, frequency3);
        // no negative frequency far below the span, as at power-up
        frequency = 0.5 * (frequency + sqrt(frequency * frequency + 1e14));

        I(vring) <+ current + capacitance * ddt(V(vring));

        // Ring phase against a clock at fnominal, in ring cycles. It stays a few cycles in size,
        // so the solver's relative tolerances hold it to a small fraction of a cycle. phase0 is
        // added outside idt because OpenVAF applies idt's initial condition at the operating
        // point only.
        cycles = idt(frequency - fnominal, 0) + phase0;
        V(drift) <+ cycles;
        phase = fnominal * $abstime + cycles;

        // divided clock, rising where phase / n crosses a whole number
        V(fbclk) <+ vdd / 2 * (1 + tanh(sin(2 * `M_PI * phase / n) / (2 * `M_PI * fnominal / n * tedge)));

        // The solver has no breakpoint at fbclk's edges, and a long step into one stops the
        // detector's transistors from converging at any shorter step. The step is bounded to a
        // part of the time to the nearest edge, and to half an edge within it.
        half_cycles = 2 * phase / n;
        distance = half_cycles - floor(half_cycles);
        distance = min(distance, 1 - distance) * n / (2 * frequency);
        $bound_step(max(0.5 * tedge, 0.5 * distance));
    end
endmodule
