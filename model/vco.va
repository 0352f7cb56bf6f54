// Behavioural oscillator and divider for the loop model

`include "constants.vams"
`include "disciplines.vams"

module vco(fine5, fine4, fine3, fine2, fine1, fine0, early, fbclk, clk0, lead, lag);
    input fine5, fine4, fine3, fine2, fine1, fine0, early;
    output fbclk, clk0, lead, lag;
    electrical fine5, fine4, fine3, fine2, fine1, fine0, early;
    electrical fbclk, clk0, lead, lag;

    // tuning
    parameter real f0 = 3.92e9 from (0:inf);
    parameter real kfine = 2.5e6 from [0:inf);
    parameter real kprop = 0.2e6 from [0:inf);
    parameter integer n = 16 from [1:inf);
    parameter real phase0 = 0;

    // reference phase for the detector
    parameter real fref = 250e6 from (0:inf);
    parameter real tref = 25e-12;

    // levels and edges
    parameter real vdd = 0.7 from (0:inf);
    parameter real tedge = 10e-12 from (0:inf);
    parameter real tlead = 10e-15 from (0:inf);

    real code, direction, frequency, phase, fnominal, behind;

    // smooth threshold at vdd/2
    analog function real level;
        input v, supply;
        real v, supply;
        begin
            level = 0.5 * (1 + tanh((v - supply / 2) / (0.02 * supply)));
        end
    endfunction

    analog begin
        code = level(V(fine0), vdd) + 2 * level(V(fine1), vdd) + 4 * level(V(fine2), vdd)
             + 8 * level(V(fine3), vdd) + 16 * level(V(fine4), vdd) + 32 * level(V(fine5), vdd);
        direction = 1 - 2 * level(V(early), vdd);
        frequency = f0 + kfine * code + kprop * direction;

        // Oscillator phase in cycles. phase0 is added outside idt because OpenVAF applies idt's
        // initial condition at the operating point only and drops it from the first time step.
        phase = idt(frequency, 0) + phase0;

        // edge sharpness set at the mid-code frequency
        fnominal = f0 + 32 * kfine;
        V(clk0) <+ vdd / 2 * (1 + tanh(sin(2 * `M_PI * phase) / (2 * `M_PI * fnominal * tedge)));
        V(fbclk) <+ vdd / 2 * (1 + tanh(sin(2 * `M_PI * phase / n) / (2 * `M_PI * fnominal / n * tedge)));

        // Feedback phase against the ideal reference, in reference cycles, positive when fbclk lags.
        // lead is its sign for the sampled detector; lag is fbclk's delay in picoseconds (1 V a ps),
        // not wrapped, so a cycle slip shows as a step of one reference period.
        behind = fref * ($abstime - tref) - phase / n;
        V(lead) <+ vdd / 2 * (1 - tanh(sin(2 * `M_PI * behind) / (2 * `M_PI * fref * tlead)));
        V(lag) <+ behind / fref * 1e12;
    end
endmodule
