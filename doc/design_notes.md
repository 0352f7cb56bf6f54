# Design notes

Each note records a failure met while closing the first loop, with its cause and the fix.

## The whole loop had no operating point

ngspice's operating point failed for the complete transistor loop, through gmin and source stepping alike, while
every part of it without the /5 to /8 counter converged. The counter's kit flip-flops, clocked from the ring's
metastable operating point through lvlup and div2, leave the solver without a unique answer. A transient with `uic`
from all-zero nodes was no way out, because the bias takes over 15 ns to start up from zero at 1.25 ps steps.

The loop bench now computes the operating point of the loop without the counter (KLU, noopiter, gmin 1e-10), turns
every internal node and analog net into an `.ic` line, and runs the transient with `uic`. The counter starts from
zero and settles in its first clock cycles, long before the reference's first edge. Nets driven by sources or
bridges take no `.ic`, because KLU has no matrix entry for them and aborts.

## The ring ran at fine code 0 until the first reference edge

The integral path's outputs were registered copies of their inputs, so before refclk's first edge the fine, band and
range codes at the DACs were the registers' initial zeros. The open-loop probe that places the reference then
measured the ring at the wrong codes. loop_core now passes band, range, modulus, trim and the gear straight through
until the register block exists, and holds fine at the preset while rst is high. rst stays high until half a cycle
after the reference's first edge, which loads the preset into the accumulator and the modulator.

## Block runs misread the loop's frequency by 33 MHz

The tuning runs (bias, DACs, ring and four lvlup instances) put band 19, fine 15 at 3.999 GHz, but the same codes ran
at 3.966 GHz in the whole loop deck. The loop's lvlup instances drive div2 and the buffers, whose load reaches the
ring's phases, and the kick hangs on vring. Time step was ruled out (2 ps and 1.25 ps differ by 0.7 MHz). The loop
bench now probes the whole deck open loop, corrects the fine preset (and the band, if the fine code would leave 8
to 55) with the measured Kfine, and probes again.

## A fixed six-cycle acquisition lost lock in the model

On the measured gains, the behavioural loop changed gear after six acquisition cycles with the integrator still
about 1 MHz off. The tracking kick (0.2 MHz) could not hold that, and the phase ran to −18 ps within 32 cycles. A
rule that changed gear once the model's phase had crossed zero twice and stood within 5 ps was no better: at tt it
chose 13 cycles and the model ended 23 ps off. The lock error against the gear change is not monotonic either (at tt,
4.7 ps after 12 cycles, 11.1 ps after 16, 5.1 ps after 20). The loop bench now runs the model for each candidate
length (12 to 40 cycles) and takes the first whose last 32 cycles stay within 8 ps, or the best of them.

## The kick's gear input sat at half the supply

In the first whole transistor loop run (tt and ss, about 70 minutes of CPU each) the loop did not lock. At tt the
phase error ran from +20 ps to −292 ps at a steady 6.1 ps a cycle with early held high from the fifth cycle, and at ss
from +20 ps to +57 ps. The net `acq` sat at 0.35 V (0.33 V at ss) for the whole acquisition, which is what a
dac_bridge puts out for an unknown bit, so the kick's gear input was undefined and neither path corrected. The deck
named the adc_bridge output of the acquisition request `dacq`, and the d_cosim output for acq took the same name.
Two XSPICE outputs on one digital node resolve to unknown without a warning. The behavioural loop on the same gains
had predicted 3.7 ps (tt) and 0.8 ps (ss). Every digital net in the loop decks now has one driver, and each deck checks
that every net the logic drives sits within 10% of a rail at every reference edge after reset, and stops with the
net's name if not.
