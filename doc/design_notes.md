# Design notes

Each note records a failure met while designing the loop, with its cause and the fix.

## The whole loop had no operating point

ngspice's operating point failed for the complete transistor loop, through gmin and source stepping alike, while
every part of it without the /5 to /8 counter converged. The loop bench computed the operating point of the loop
without the counter, turned every node into an `.ic` line, and ran the transient with `uic`.

A later look at the counter alone supports that part of the diagnosis. A single kit DFFHQNx1 with its clock low finds
no operating point (dynamic gmin, true gmin and source stepping all fail), and with its clock high it converges in
0.3 s. With the clock low the slave latch holds its state through a keeper loop, which gives two stable solutions.
The dividers bench therefore starts every deck from a supply ramp. The rest of the old note no longer holds. It
counted on the ring's symmetric operating point, which is where the latch of R10 sat next to, and with the first
cut of the ring's enable the operating point failed with no counter or divider in the deck at all (see the note on
the weak hold). The whole loop deck now holds fbclk low and every logic output low in its operating-point run, and
the codes arrive in the transient with the ring held.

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

## The ring's first enable held it weakly

The first cut of the ring's enable pulled ph0 low and ph4 high with 16-fin devices. At ss the held phases sat at
0.137 V and 0.22 V with vring at 0.42 V, and at ff, and at the top setting at every corner, the held operating point
failed. With the ring held, the whole DAC current has no path but the fight between the holds and the stage-4 main
inverters, so ph0 rises with it, vring rises and strengthens the main devices, and ph0 and ph4 end up nearly equal.
The lvlup inputs and the ring's holds then have no clear solution. The holds are now 32-fin slvt devices with
matched dummies on every phase, and a diode on vring, switched on by the enable, takes the DAC current while the
ring is held. The load capacitors went from 14 to 13.6 fF to win back the speed of the larger dummy drains. KLU still
misses the held point for a few seeds, while a neighbouring solver setting finds the same state that the start-up
ramp reaches, so ring_frequencies tries three settings in turn.

## The start-up ramp stopped on a time step too small

The start-up bench's supply ramp stopped with a time step too small near 0.41 V, for some seeds and not others. The
level shifters flip as vdd passes about 0.41 V, and once one step spans a whole flip no smaller step converges. (The
node that ngspice names, `xbias.xrange1.n_m0_d`, sits at the supply and is not the cause.) The ramp now runs gear with
steps up to 200 ps and a truncation tolerance (trtol) of 1 in place of 7, so the step control slows through the flip;
no ramp at tt needed a second setting, where 20 of 42 did before. The older settings stay as fallbacks. The released
run still needs trap at 2 ps: at 3 ps or more, trap and gear both stop at a level shifter's flip in the first cycles
for some seeds and corners, and looser tolerances or KLU did not change that.

## The fine DAC lost monotonicity at ff

At ff the smallest fine step over 20 seeds was 0.205 LSB against 0.25. At −40 °C the reference and output mirrors run
in weak inversion, where a mirror's error is its threshold offset over n·kT/q, so a seed's gain was off by 10% (one
sigma), on top of the units' spread at the major carries. The output mirror is now degenerated and wider, the
reference wider, and the units doubled, which brings the smallest step to 0.57 LSB at ff. Two further faults showed
on the way. The 8-fin thermometer switches starved the unit drains at ss on range 3 (steps of 0.61 LSB at 15 to 16
and 47 to 48), and long unit gates left nanosecond tails on the unit gate after a code change. Those switches were
widened then, and the gates are now 150 nm; the thermometer units have since taken PMOS switches like the binary
units (below), whose 8 fins give steps of 0.75 to 1.09 LSB at ss on range 3 (DC, nominal).

## No operating point with the ring held and div2 loaded

With the ring held, div2 and its kit load in the deck, the bands bench's operating point failed for almost every
solver setting. The bench now starts each run from 0 V with the supply and code bits ramped over 100 ps and
releases the ring at 1.0 ns.

## The dividers bench saw too few edges

The ring windows of the dividers bench were fixed in time. The slowest setting runs near 1.2 GHz at tt, so a 1.5 ns
half-window held one or two edges. The windows are now 4 ns for the lowest frequency, each must hold four edges or
the bench stops, and codes that cannot win the range rule are not measured.

## Trap stopped in div2 at ff

At ff, with a 3 ps maximum step, trap stops with a time step too small where the TSPC div2's internal nodes switch
within a few picoseconds, and every cut step fails again. The node that ngspice names is the first in its list and
is no help. At 2.5 ps and 2 ps every ff deck passed. The dividers bench runs its decks at 4 ps at tt and ss (ring
frequencies within 0.15% of 3 ps) and at 2.5 ps at ff, where 4 and 3 ps only abort, with 2 ps as the last retry.
In the bands bench's ff runs the failure starts in the lvlup that drives the divider: on a fast falling edge of its
output KLU reports a singular matrix, every BSIM-CMG device then reads NaN, and no smaller step recovers. The ring,
bias and DACs alone pass 10 ns at ff, and adding only that lvlup brings the failure back. The default charge
tolerance (1e-14 C) is above every charge in these cells, so trap's error control never cuts the step and each point
is one maximum step; at ff (−40 °C) one 4 ps step spans the whole flip of that lvlup's output, Newton fails (KLU:
singular at `divclk_n`), and every retry starts from the failed iterate, so the run dies at a step of 5e-24 s. A
tiny charge tolerance passed only by switching the error control on everywhere (24,598 rejected points at ff). The
bands bench now steps at 2.5 ps at ff, as the dividers bench does, with frequencies within 0.09% of the old runs
and no rejected point; the charge-tolerance reruns stay as its fallbacks. A cell that passes at 4 ps is not designed
yet: cwire on the lvlup's outputs did not help.

## The kick's frequency drifted

The first kick copied pbias through a 4 µm long, 384-fin PMOS. Its gate leakage raised pbias by 21 µV and its
capacitance slowed the node, so the ring drifted 0.5 MHz over 14 ns at tt, more than the 0.2 MHz step. The copy is now
400 nm by 128 fins. The ring still drifts about 10 kHz a nanosecond after release at ss, so the kick bench measures
early low, high and low again and takes the mean of the two low windows, which cancels a linear drift.

## The kick's current fell short on the high ranges

From range 1 to range 3 at ss the kick's current rose only 1.18 times, because the degeneration drops grow with the
range code and pushed the reference PMOS out of saturation. slvt replica and sink devices and smaller drops bring it
to 1.42 times, against 1.66 for the bias, and the trim rule adds the rest.

## The detector's decision depends on its history

Started straight from the operating point, the detector flipped at 0.147 ps at tt; after one clear decision it flips
at 0.045 to 0.052 ps. Every probe of the window search now runs one clear cycle of the other sign first.

## Two bridges in the wrong order

In the new transistor loop deck the ring's enable was high from the start and tracking read high. The dac_bridge's
input list began with the tracking bit while its output list ended with it, so every logic net was shifted by one.
The rail check cannot see this, because every level is valid. Both lists are now built from one list.

## The model did not lock at ss with k = 2

With k fixed at 2 and the gear request at cycles 32 to 39, 17 of the loop bench's 32 model runs at ss did not lock
(worst 148.6 ps over the last 32 cycles). The fine LSB at ss is 1.58 MHz, so k = 2 gives ±3.2 MHz against a residual
of 7.8 MHz, pull-in is still swinging when the request comes, and the staged change leaves the integrator about
1.3 MHz off, which the 0.17 MHz tracking kick cannot hold. k now follows the measured fine LSB for the planned ±5 MHz
(3 at ss), and the same 32 runs at ss end within 1.95 ps.

## The 90° spacing misses at 2.5 GHz

The clocks bench reads 4.08 ps at tt, 4.60 ps at ss and 5.22 ps at ff at 2.5 GHz against 3 ps, over 20 seeds; at
4.0 GHz every corner is within 2.9 ps. The ring's ph2/ph6 pair has a duty error of its own from threshold mismatch
at the low vring of the low bands (−1.24% at tt, seed 6), which moves the rising and falling 90° spacing in opposite
directions, and that alone gives 3.1 to 4.3 ps. With mismatch removed from one device group at a time, lvlup adds
about 2 ps (half from its input pair, half from its restorer) and obuf about ±1 ps. A 128-fin lvlup input pair slowed
the ring 10.5% at ss, and a 64-fin restorer raised the ff duty error, so neither was kept. The row stays open: the cure
is a ring sized for matching at the low bands or a duty corrector.

## The duty cycle misses at ff

At ff the worst duty error is 2.69% (seed 7, 2.5 GHz) against 2%, with 0.91% at nominal. obuf turns the asymmetry of
lvlup's outputs into that systematic offset, and ring mismatch adds the rest (seed 7: ring +1.17%). Full-strength
cross-coupling in obuf's first stage removes the offset but resolves like a latch and adds 6 to 7 ps of spacing error
at ff, so neither setting meets both rows. The row stays open.

## The fine DAC's operating point missed at some ff seeds

Five of the 20 ff seeds in the bands bench had one fine code with no operating point at `rshunt=1e12`, and the failed
search through every fallback cost more than two whole seeds. With `rshunt=1e11` (under 5 pA at these levels) the
nominal and all 20 seeds find every code first time at tt, ss and ff, with the same steps to 0.0003 LSB.

## The model's 10 ps step was not converged

The behavioural loop ran at a 10 ps maximum step. At ff its worst held-cycles figure was 53, from one run that swung
to 14.4 ps at cycle 138; at 2, 5, 20 and 40 ps the same run stays within 2.55 ps and the worst run holds 85 cycles.
Bang-bang decisions taken within about 0.04 ps of zero flip with the step and the trajectories part, so held cycles
moves by 20 to 30 cycles with a 0.1% change of Kfine as well. The model now runs at 40 ps, which matches the 5 ps run's
settling cycle in all 32 runs, and writes only the edge and mid-cycle samples that the bench reads.

## Range and fine steps settle slowly in the tuning runs

A range-code step moves the bias for more than 3 ns (range 1 to 2 at band 0 read 2170 MHz at 0.6 to 1.4 ns and 2220 MHz
at 2 to 3 ns), and a fine step from 0 to 63 still creeps about 0.5 MHz a nanosecond at 2 to 3 ns. The tuning runs
start each range code from its own operating point and give every fine setting at least 2 ns before its window.

## The kick from a saved ring state read low

Starting each seeded kick run from the nominal run's ring state (its node voltages at 3.5 ns as `.ic`, the bias and
DACs solved for the seed) halved the kick runs' cost, but the seeds read lower than from a start at release: by
0.004 MHz on average and 0.018 MHz at worst (tt seed 5), and a 5 ns settle did not remove the difference. Some slow
node, in the kick's dump loop or the fine DAC's gate, depends on how the run starts, and neither start is a proven
steady state. The nominal's repeat check at ss also came within 0.007 MHz of its bound. The kick bench keeps the start
at release.

## The whole loop crawled from its start

The open-loop probe of the whole transistor loop ran over 50 minutes of CPU for 10.8 ns without finishing. From the
`.ic` start the steps were 0.03 to 0.3 ps at about 45 Newton iterations a point: 60 ps cost 300 to 400 s, where the
same deck without div58, or without bbpd, or with bbpd's refclk pin grounded, ran 60 ps in 2 to 3 s. No node
oscillated, and at 20 ps every node of the slow deck was within 3 mV of the fast ones. The cause is the KLU solver on
the deck that holds both the counter and the detector: from the same start the default sparse solver runs the 60 ps
in 3.8 s at 3.2 iterations a point. The loop decks keep KLU for the operating point and use the sparse solver for the
transient, and the counter's nodes take its own operating point (clock and modulus low) in place of 0 V. A 14.8 ns
open-loop probe then costs about 11,900 points at 55 ms a point at tt on a loaded machine, so ten transistor cycles
with their probes take over half an hour a corner. ngspice ignores `.ic` on the models' internal nodes, which start
at 0 V: the first step draws about 5 A and moves pbias to 1.0 V, and the deck returns to its operating point within
about 50 ps, long before the ring's enable at 0.5 ns. At ff the counter's own operating point fails (gmin, source
stepping and the transient op), so the whole deck has no start there yet.

## A ring fit held by a source ran 2.3 LSB fast

The first ring model was fitted with vring held by a voltage source. On the transistor DACs it ran 6.6 to 6.9 MHz
(2.3 fine LSB) faster than the transistor ring at the same mean vring, because a ring fed by current sources sees
supply ripple that slows it, and a source removes the ripple. The fit now runs the transistor ring on its DACs with
an ammeter between them, at eight settings. The charge method for the ring's capacitance fails on such steps (the
DACs' own settling is in each step, and it gave −833 to +564 fF), so the model takes the 36 fF measured with vring
held by a source at tt; against the ring's 3.4 mS that is an 11 ps time constant.

## The detector stopped the settling run's time step

With the ring model's fbclk edges or the reference edges reaching bbpd, ngspice stopped with a time step too small
at step limits above 2 ps, erratically (a bbpd-only deck passed at 2 and 10 ps and failed at 5, 20 and 50 ps), and
with a tanh edge from a B-source in place of the model as well, so the Verilog-A is not the cause. Gear, itl4, gmin,
rshunt and reltol did not help; `chgtol=1e-19 trtol=3` passed at about 870 points a cycle. The settling run bounds
its step at the model's own fbclk edges (`$bound_step`) and adds a step guide, a source on no block's net with
corners every 5 ps from 5 ps before to 150 ps after each reference edge, with steps up to 200 ps elsewhere: about 375
points a cycle. Its bridges ramp in 5 ps, since 10 and 20 ps ramps stopped it at 18 ps. At ss the open-loop probe of
the settling run still stops with a time step too small at 10.16 ns. Hand runs of that probe found the cause: with
the reference held low, bbpd's tail node is held only by its wire load and devices that are off, the feedback
inverters' nodes ring from step to step under the default reltol (±6 mV), and at an fbclk fall the tail overshoots
the 0.665 V supply to 0.706 V, where the matrix goes singular. reltol=1e-4 passes the probe (524 points); Gear, the
sparse solver, tighter vntol and abstol and a finer bound at fbclk's edges did not. The bench does not take it yet:
with reltol=1e-4 and a 2 ps bound in the ring model over the same windows in place of the step guide (235 points a
cycle against 384), the tt run's start moved by 0.35 ps, its gear change left −11.75 ps instead of −0.69 ps, it
settled at cycle 121 instead of 60, and 272 cycles held 152 of the 160 the bench needs. The run should stop by a count
of held cycles, with a cap, rather than after a fixed 272.

## div2's output floats while the ring is held

With the ring held, div2's internal node `q` has no driver, so leakage sets it: 0.42 V at the operating point and
0.37 V after the first step of a `.ic` start. Its output buffer then sits near threshold, d2 rests between 0.02 and
0.18 V, and div58's flip-flops see a clock at an in-between level until the ring starts. It did not slow the
simulation and the counter starts cleanly at tt and ss, but it may be why the counter's own operating point fails at
ff. A weak keeper on `q` is the smallest fix; it is not designed yet.

## The transistor loop's kick read 15% below the kick bench

In the ten transistor cycles at tt the kick step fitted from the phase steps was 0.235 MHz, against 0.276 MHz from
the kick bench at the same codes, within the 20% of the kick_model row. The kick bench holds early for 1.5 ns windows
after 0.7 ns of settling, while the loop switches it every reference cycle, so the dump's and the source's settling
within each 4 ns cycle was the suspected difference. A later run at 2.5 ps steps, with a step guide of 1.25 ps for
150 ps after each reference edge, fitted 0.270 MHz against 0.276 MHz (2.2%). That run locked at another point (fine
45, fraction 250 against fine 44, fraction 790), since the longer step reads the ring 1.34 MHz slower, so whether
the step, the lock point or the settling made the 15% is not separated.

## The kick's seeded windows read high at ss

After the band steps up and the ring is released, the fine DAC's unit gate (`xfine.fgate`) relaxes with a time
constant of about 0.44 ns at tt, 0.57 ns at ss and 0.43 ns at ff, and vring moves from the hold clamp's 0.363 V to
0.390 V running (tt). The kick bench's seeded runs open their first window at 3.5 ns, so they read the step about
0.005, 0.015 and 0.01 MHz high at tt, ss and ff against windows that start later; at the nominal codes the seeds'
windows read the step 0.9%, 5.9% and 2.5% above the nominal run's later windows. Earlier windows add more: at 3.0 ns
the bias would be 0.016, 0.037 and 0.037 MHz. The loop bench takes the kick from the later windows, since the loop
runs settled. The kick_step row judges the seeds' figures as measured; at ss its worst seed, 0.166 MHz, would be about
0.151 MHz settled, still above the 0.1 MHz bound. A faster unit gate, or a hold clamp nearer the running vring,
would remove the bias; neither is designed yet.

## Straight-line edge times misread the kick

The kick step is a difference of about 70 ppm between two frequencies read over five cycles each. Edge times taken
by straight-line interpolation between 2 ps samples put up to ±0.006 MHz into single seeds; a cubic through four
samples cuts the cycle-to-cycle scatter from about 0.06 to 0.015 MHz rms at 3 ps, so the kick bench now steps at
3 ps (2.5 ps at ff, where 3 ps stopped seeds 1 to 3 with a time step too small). Against 2 ps copies of its own decks
(nominal and two seeds a corner) the step moved by 0.0039 MHz at most.

## The tuning runs' held points missed their first solver

The held operating point of the tuning runs missed with the first solver at range 2 band 0 at ff and at range 2
band 8 at ss: the lvlups are latches, and gmin and source stepping wandered between their states. Each failed
attempt cost about 15,000 Newton iterations, more than the run itself, in a log that the retry overwrote, so CI's sums
hid it. Nodesets on the lvlups' outputs, in the state every held point had, let the first solver find them all in
190 to 510 iterations; adding the ring's phases made range 1 band 23 at ff miss, so only the lvlups take them. Failed
attempts now keep their logs. The range and coarse runs step at 2.5 ps: at 3 ps range 1 at ff stopped with a time
step too small, and the tuning windows read 0.035% low.

## Time steps too small at the level shifters' flips

The start-up bench's released runs stop with a time step too small at 8 ps at tt, and at 3 ps (fast ring) or 5 ps
(slow ring) at ff. ngspice always names `xbias.xrange1.n_m0_d`, the first node of the deck, which is not the cause:
the failure goes when the level shifters, or only their restoring devices, are removed. Extra capacitance on their
nodes, Gear, xmu, itl4, delmin, vntol and abstol did not help. Each failed step then fails at every smaller size,
which suggests that the retry starts from the diverged iterate; that is not proven. The bench breaks the enable's
edge into marked points every 20 ps for the first cycle, tries the larger steps first and reruns at the next smaller
step, with each failed attempt counted in its cost. A level shifter that the simulator passes at larger steps is not
designed yet.

## A restarted detector probe moved its pins

The detector's probes now start from the state of a shared first cycle. A plain restart moved pin skews by up to
0.001 ps, because its steps through the edge differed from those of one continuous run; a restart with `uic`
gave one wrong decision; ngspice's `snsave` and `snload` resumed with refclk at 1.5e-4 V instead of 1.4e-6 V. The
probe now restarts from `.ic` values at a point on the first cycle's grid of 50 ps steps, with a print step whose
doublings land on that grid, and checks that it met the first breakpoint there. Against continuous runs at the same
delays (291 probes, three corners) pin skews agree to 0.0012 ps at worst.

## The fine DAC's operating points need stepping

Every operating point of the bands bench's fine runs fails plain Newton, even as a DC sweep from the previous
code's solution, so each code paid a full gmin stepping (about 240 iterations). Source stepping at reltol 3e-4 takes
70 to 75 at tt and ss with steps within 0.01 LSB; at the default reltol it moved single ss steps by up to 0.055 LSB.
At ff one code fell through to a transient operating point, so ff keeps gmin stepping first. A run whose log shows a
transient operating point now counts for no code, and the currents go to a file of their own, since an ngspice note
on stderr once split a current line in the log.

## The band overlap reads to about two points

Between sweeps whose dwells differ by less than 0.05%, single band readings moved by up to 0.095% and single overlaps
by up to 6 points at tt and 13 at ss: each band is read over one window of a few ring periods, and the ring's phase
at the code switch moves the reading. The least overlap moved by 1.8 points at ss and 1.7 at ff when the range search
and the ff step changed, against a bound of 20%. Longer windows would steady it at a higher cost.

## The gear change left the integrator beyond the kick

The staged change moved the integral shift every 4 cycles, shorter than the acquisition limit cycle of about 7, and
dropped k from 2 or 3 LSB to 0 in one step, leaving only the 0.17 to 0.28 MHz kick. Where the integrator was further
off than the kick, the phase slewed after tracking was set. On the loop bench's 32 model runs at commit fda4fde
(old rule, 192 cycles), the largest phase error from the cycle tracking is set was 11.66 ps at tt
(model_late_fast_34), 9.06 ps at ss (model_early_slow_39) and 11.92 ps at ff (model_late_slow_33), against 10 ps.
Each stage now lasts 8 cycles: the shift moves one step a stage to the tracking shift, then k drops one LSB a stage,
and tracking is set as k reaches 0 (63 cycles from the request at tt and ff, 79 at ss). The runs last 32 cycles past
the last request's change for the slew, then the 32-cycle window. The same 32 runs on the loop bench at commit
5b587ee give 7.92 ps at tt (model_late_slow_33), 4.68 ps at ss (model_early_fast_35) and 5.78 ps at ff
(model_early_fast_33).

Stage lengths of 8 to 16 on the measured gains of each corner, with the runs extended to 160 cycles past the last
request's change, gave 5.7 to 7.9 ps at tt, 3.2 to 6.3 at ss and 5.8 to 7.1 at ff, with no length best at every
corner. Most of what remains is the phase that the k = 1 stage leaves at the change, and a slew where the
integrator is still further off than the kick: at the tracking shift it converges with a time constant of
k·Kfine over the integral step, 256 cycles at k = 1, so a longer stage barely shrinks it. The margin is thin where k
changes: with Kfine scaled by 0.97 to 1.03 at each corner, 8 cycles reached 10.46 ps at ff with Kfine 2% low,
where k becomes 3, and 12 cycles reached 10.84 ps at ff with Kfine 3% high; 16 cycles stayed within 7.9 ps. 8
cycles is the shortest length that holds at all three corners on their own gains.

## The whole loop deck found no operating point with the sparse solver

With the counter reset by the ring's enable and no source on fbclk, the whole loop deck (probe form, tt) failed
dynamic gmin, true gmin and source stepping and the transient operating point with the default sparse solver, and
so did the same deck at the default gmin. KLU found the point (about 690 iterations with the earlier detector and
div2), but its transient took about 15 Newton iterations a point and stopped with a time step too small at 3.2 ns,
as the older decks with a counter and a detector had crawled. Each loop deck now runs twice: an operating-point run
of the same deck with KLU, whose node voltages the transient deck then takes as nodesets, from which the sparse
solver's true gmin stepping finds the same point and the transient runs at about 4 iterations a point. Nothing is
forced: the nodesets only start the solver, and no node is given a value by a source or an `.ic`.

## Ten transistor cycles late throughout could not tell the kick from a residual

The first ten-cycle run started 4 ps late, and the feedback lagged in every cycle, so the kick and any frequency left
at the preset both pull the error back at the same sign. It read a kick of 0.496 MHz against the kick bench's 0.276 MHz.
The ring in the closed loop ran faster than the open-loop probes had predicted at the same code and kick state:
clk0 read 3.99970 GHz over the run's cycles at the integer code against 3.99959 GHz in the probe (tt). A probe with the
reference running 1 ns ahead of fbclk read 0.03 MHz faster; a 50 ns probe showed no drift beyond ±0.06 MHz; a
probe with one step-guide burst read 0.23 MHz faster, so the 1.25 ps guide after each reference edge moves the
closed-loop runs' frequency against the probes' as well; without it a run stopped with a time step too small at its
first reference edge (tt, new ring). The cycles in which the code stepped to the upper code read the fine step 0.1
to 0.8 MHz above the probes' static step, since the fine DAC settles into the cycle after. The transistor runs now
start once 4 ps late and once 4 ps early, and the kick and the residual are fitted together on the cycles whose fine
code is that of the cycle before and that start at least 1 ps from zero. The first rule kept only cycles at the
integer code at least 2 ps from zero, and read the kick 29.5% off at ss; refitted by the present rule, the same runs
read 13.9%, and the CI run's (its probes on the runs' own deck) 5.6%. A short placing pair, stepped as the judged
pair is, moves the preset fraction by the residual it reads before the pair that is judged.

## The settling run's hold took in the gear change's tail

The first settling run that stopped by a count took its TIE and spur window as the 64 cycles from tracking gear on.
At tt (earlier detector, 4-cycle gear stages) it stopped at cycle 123 with the window from cycle 59, where the error
was still 6.6 ps: TIE read 9.80 ps and the largest tone −36.3 dBc at −9.9 MHz, both from the settling tail. The run
now stops when it has held 64 cycles within ±5 ps in tracking gear, which also gives the 32 cycles of the lock window,
and the window is those 64 cycles.

## The detector's tail is now reset while refclk is low

With refclk low, bbpd's tail was held only by the input device whose gate was high, in weak inversion, and by its
wire load, so every fbclk edge coupled into it and the last decision set its level at the next refclk edge. A 2-fin
PMOS now precharges the tail to vdd beside the drains' precharges, and the set-reset latch's NMOS stacks put the
device gated by set_b or reset_b, which is on while refclk is low, next to ground, so the stack nodes rest at ground
instead of a threshold below early. Every other node of the sense stage was already precharged, and the latch's
outputs are driven. The detector bench, before and after, at tt, ss and ff:

| Figure | tt | ss | ff |
|---|---|---|---|
| offset, ps | 0.049 → 0.364 | −0.017 → 0.355 | −0.092 → 0.207 |
| window, ps | 0.0063 → 0.0093 | 0.0060 → 0.0071 | 0.0071 → 0.0097 |
| offset sigma, 20 seeds, ps | 0.492 → 0.480 | 0.694 → 0.700 | 0.345 → 0.341 |
| clock to early, ps | 31.6 → 32.5 | 47.8 → 49.1 | 23.3 → 24.1 |

The offset moved by about 0.3 ps because each decision now starts with the tail at vdd, so the input pair conducts
a little later after refclk's edge. It stays within 1 ps at every corner and below the seeds' spread.

The history effect is gone. A bisection of one reference cycle run straight from the operating point (a hand script
on the bench's circuit, 0.005 ps steps) flipped at 0.147 to 0.150 ps at tt before the repair, against 0.046 to 0.052
ps after one decision, and at 0.030 to 0.033 ps at ff against −0.096 to −0.089 ps. After it, the flip from the
operating point is 0.359 to 0.362 ps at tt against 0.359 to 0.368 ps after a decision, 0.349 to 0.359 ps at ss against
0.351 to 0.359 ps, and 0.202 to 0.206 ps at ff against 0.203 to 0.213 ps. The probes still run one clear decision of
the other sign first, so a latch that kept its last decision would still widen the window.

In a hand run at ss with refclk held low and tanh fbclk edges straight on the detector at 2 ps steps, the tail
peaked at 0.709 V before and 0.690 V after on the 0.665 V supply: the input pair's gates still couple the fbclk edges
in, but into a node the precharge holds. At 10 to 50 ps steps that deck stopped at fb_n in both versions, so the
repair does not change the settling run's need for its step guide; the settling run at ss was not run here.

The set-reset latch still holds either decision while refclk is low, as it must for the kick, so the detector has
two stable operating points. With early loaded as in the loop (the kick's and the logic's INVx2) every operating
point run here found early low; with early unloaded the solver found the latch's balanced point, early and late at
0.33 V.

## div2's held state

div2's q floats while its clock is low, which is the level the lvlup gives it while the ring is held. The first
keeper, a clock-gated PMOS pair fed back from d2, held q at vdd, but it keeps either level, and gmin stepping found
the low branch while gmin outweighed the leakage and then lost it: the dividers bench's count deck found no operating
point at tt with KLU (dynamic and true gmin stepping and source stepping all failed). The keeper is now an off 8-fin
slvt PMOS from vdd to q, whose leakage outweighs the output stage's, so the held clock leaves one state, q within
1 mV (tt, ss) and 3 mV (ff) of vdd and d2 below 0.1 mV. The old div2 sat at q = 0.42 V at tt and had no operating
point at ff or at ss and −40 °C. A 2-fin keeper left gmin stepping failing at −40 °C on div2 alone, so it is 8 fins.
Since it holds no level, it fights no write: with a 15 ps edged clock div2 still divides at 18 GHz at ss, and q low
holds through 0.7 ns of clock low at ff and 125 °C (1 ns at ss), where the ring's slowest half period is 0.29 ns. Its
hold is leakage, about 35 nS at ff, and the precharge stage's foot still floats between two off devices while held
(about 25 mV); a precharge on it did not make the operating points below any more robust.

## The hand-written counter

div58 is now a transistor counter with four static master-slave flip-flops of transmission-gate latches, a clock gate
and an enable port. While enable is low the gate holds the flip-flops' clock low, the count is set to 7 (its terminal
state) and the output flip-flop is cleared, so the counter has one operating point and fbclk is low. The first d2 rise
after the release reloads and raises fbclk, 41.0, 56.6 and 30.2 ps after that d2 rise at tt, ss and ff (dividers
bench), since d2 is low while the ring is held; with the half-cycle latch and NOR output of the later note on cold
starts, 44.8, 62.5 and 33.3 ps (dividers bench, CI run of commit 2fcb201). A first cut with TSPC flip-flops was
dropped: a TSPC output dips when it holds a high level through a clock edge (0.27 V on a count bit at ff), which on
the output flip-flop is a glitch on fbclk. Its count runs also stopped trap at reload edges, but with the bench's
unloaded stand-in described below, so that is not held against it. Clocked-inverter latches came next, and the counter
alone then had no operating point at ff (NaN in every node). Replacing parts of it with sources pointed at the clock
gate's NAND stack, a node between two off devices while held, at −40 °C. Transmission-gate latches have no series
node, and the NAND's stack node is now pulled to ground in reset; the counter alone then finds its operating point at
ff.

The counter had 135 FinFETs, 147 R and 122 C (the R and 69 of the C belong to the three kit INVx2 on mod1, mod0 and
enable), against 162 FinFETs, 2,327 R and 2,130 C for the kit counter. In the dividers bench at tt, the count run
cost 208.4 s for 10,350 time points (20.1 ms a point) with the kit counter and 127.3 s for 9,999 points (12.7 ms a
point) with this one, both at 4 ps on a shared machine; an earlier run of the same deck took 161.0 s. With the
half-cycle latch it has 157 FinFETs, 147 R and 131 C.

## The dividers bench's stand-in loads stopped trap

The counter's first output driver had 8 fins (6 to 7 ps edges on fbclk at tt, against 9 to 10 ps from the kit INVx3),
and the bench stood for the detector with an 8-fin inverter whose output had nothing on it. At ff the count run then
stopped with a time step too small at 2.5 and 2 ps, three times at three different places, and each time the node that
moved most in the last step (0.45 to 0.58 V in 2 or 2.5 ps) was an unloaded inverter output of the stand-in. The
bench now stands for the detector's input stage as it is, two 8-fin inverters with the dummy and input pair's gates on
them, and the driver has 5 fins (about 10 ps edges). The count run steps at 4 ps at tt and ss again.

The supply ramp is gone: it was there for the kit flip-flops, and every deck of the bench now finds its operating
point at full supply at tt, ss and ff with the bench's own solver settings. All runs release the ring and the counter
at 1.0 ns.

## The held loop chain's operating point at ff

A hand deck of refrx, bias, both DACs, the ring held by its enable, four lvlup, div2, div58 in reset and bbpd, with
every logic input low through a kit INVx2, found its operating point at tt and ss with both `.option method=trap klu
noopiter gmin=1e-10` and the same without klu, in one state (fbclk, d2 and early low, q and the tail at vdd, the count
at 7). At ff it passes without klu and fails with it. The failure is not tied to one node: with KLU at ff, one of six
random orderings of the same netlist passed, div2's keeper passed with 6 or 16 fins or a 24 nm length and failed with
4, 8 or 12 fins, and KLU warned of a singular matrix at model-internal nodes of unrelated devices. Deleting div2 or the
counter from the ff deck made it pass, deleting the detector did not, and a 100 kΩ resistor in place of div2's keeper
passed. At ss and −40 °C the deck fails with both solvers, as did the same deck with the old div2 and bbpd and a source
on fbclk.
## The ring's load capacitors hid no matching

The clocks bench missed the 0°-to-90° spacing at 2.5 GHz (4.08, 4.60 and 5.22 ps at tt, ss and ff) and the duty
cycle at ff (2.69%). With mismatch in the ring alone, the ph2/ph6 pair of seed 6 ran at a duty cycle 1.242% short of
half at tt. We replaced the 13.6 fF load capacitors by devices at the same 40 nm length, with the main and hold fins
doubled, and the same pair read 1.245%. The wider ring drew half the current at the same frequency, vring fell from
0.32 V to 0.24 V at 2.5 GHz, and the threshold offsets weighed more against the smaller overdrive.

Runs of the ring alone, fed by an ideal current with its four lvlup loads (20 seeds at 2.5 GHz, ff), show why. The
rms of the ring's spacing error times the square root of its current came to 19.5 to 20.3 ps·µA^½ for main devices
of 40, 80 and 120 nm and for slvt and lvt alike, so only current buys matching. The ring now carries its whole phase
load on 640-fin main and 240-fin hold devices at 80 nm and draws eight times the old ring's current at the same vring:
3.2 mA (2.25 mW) at 4 GHz at tt, 3.7 mA at ss and 3.2 mA at ff. The 80 nm keeps vring at 0.29 V at 2.5 GHz, which
the lvlup needs for its slope; at 120 nm the ring reached only 3.3 GHz at ss with vring at 0.60 V. The band and fine
DACs, the kick's sink and the bias's pbias branch are scaled to the new current, with the band steps made 1.2 times
larger than plain scaling gives, since the ring's frequency now grows as about the 0.55th power of its current.

## The level restorer's duty cycle followed the corner

The restorer switches where a rising preamp output crosses its own threshold, and the single preamp passed the ring's
slow edges on with little gain, so every difference of threshold or swing became time. The lvlup's outputs ran at a
duty cycle 1.7% short of half at tt and 4.3% short at ff, and obuf's half-strength ties turned that into +0.91% at
ff. Each change to one stage traded one corner for another, all at 2.5 GHz on the scaled ring:

| Change | Result |
|---|---|
| input pair 256 fins on the same tail | slower preamp: outputs 7.8% short at ff, clock duty +4.5% nominal |
| pull-up devices 36 fins | ff clock duty +0.03%, but the lvlup alone 0.97 ps rms of spacing at tt against 0.77 |
| a plain inverter on each preamp output | outputs 2.4% short at ff and 3.7% long at ss; clock duty 2.07% at ss |
| obuf's first ties at 3/4 and full strength | ff spacing 3.45 and 3.92 ps; the tied pair resolves like a latch |
| the whole lvlup 2 and 4 times wider, one stage | ff clock duty 2.2% and 2.4% worst |
| tails of 48 fins at 160 nm | 37% more current at ff than at 20 nm, the first stage saturates the second: ff spacing 5.7 ps and seeds stopped with a time step too small |

A second preamp stage sharpens the edges that reach the restorer. With it the clocks' nominal duty error stays under
0.07% at every corner and both frequencies, while the outputs' own duty cycle still moves between 1.3% and 3.1% short.

## The lvlup's mismatch is skew as much as duty

With mismatch in one device group of a 1× two-stage lvlup at a time (ss, 20 seeds, 2.5 GHz), the spacing at the clocks
read 0.80 ps rms from the first pair, 0.54 ps from the second tail, 0.62 ps from the restorer's NMOS, 0.44 ps from the
second pair, 0.26 and 0.25 ps from the gating and cross-coupled PMOS and 0.16 ps from the first tail. The first pair
moves the rising and falling crossings apart, a pure duty error. The tails set the preamp swing, which moves the
restorer's switching point on both edges alike, a pure skew between clk0 and clk90. A duty-cycle corrector on each
clock would therefore take out only about half of the lvlup's share, as it would of the ring's (at ff, a ring of four
times the old current alone: 0.47 ps rms of skew against 0.59 ps of duty). Every device of the lvlup is now doubled and its loads halved; the four
lvlups draw 2.9 mW at tt, 2.0 mW at ss and 4.0 mW at ff.

## The held operating point at the top bands

With the ring scaled four times, the clocks bench's held operating point at range 1 band 31 (tt) failed every solver
setting with 128-fin stop devices. 256 fins, now 512 against the 640-fin main devices at 80 nm, hold ph0 within
0.04 V of ground and ph4 at least 0.07 V above vring at every corner and seed of the start-up bench, and the clocks bench
gives the lvlups' outputs the nodesets that the tuning runs use. A pair of inverters of our own that drove the stops
from the kit inverters made the ff held point fail at range 1 band 5 with every setting; the kit inverters drive the
stops directly again.

## The kick drifted on its own gate

The first scaled kick widened its source legs 15 times on the same 0.6 µA diode. Each switch of early then pulled the
source gate by 5 to 9 mV through the legs' gate capacitance, the gate took nanoseconds to return, and the nominal's
repeat of the low state read 0.064 MHz against a step of 0.26 MHz, where the bench allows a fifth. The sink now carries
15 times its old current into the same diode, with the legs and their drops unchanged, and the repeat reads 0.017 MHz
at tt. The dump's tail went from 1 to 16 µA, as the dump rose 11 mV above vring when it took the larger kick.

## The kick bench's time grid at ff

At ff and 2.5 ps the seeds' kick step spread from 0.167 to 0.355 MHz, while their kick currents spread only from 700
to 860 nA. Per-cycle frequencies of a seed drifted by 0.5 MHz within a window: a seed's ring runs off the 100-step
period of the nominal's 4 GHz, so the time grid's phase on its edges walks, and the truncation error with it. Seeds
16 and 17 read 0.355 and 0.167 MHz at 2.5 ps, 0.312 and 0.247 at 2 ps, and within 0.001 MHz of their 1 ps values at
1.5 ps. The kick bench steps at 1.5 ps at ff, which costs 1.6 times the CPU of 2.5 ps.

## The detector's dummy stage stopped the loop decks on fbclk's rising edges

With the new ring, every settling deck at ss and the transistor decks at ff stopped with a time step too small on a
rising edge of fbclk while refclk was low: the settling probe at 4.05 ns through all five solver and step settings,
the fit run at ff at 2 and 2.5 ps, and the transistor runs at ff at 0.84 ns, on the first fbclk rise after the ring's
release. Without bbpd each of those decks ran. The detector's dummy inverter, which loads fb_p as fb_p's own stage
loads fb_n, drove an output node with only its 0.17 fF wire load, and on fbclk's rising edge it swung from −0.04 V
to 0.714 V on a 0.665 V supply; the precharged tail and drains rose 20 to 35 mV above the supply with it. A 2 fF
load on that node (scaled by cscale) lets the same decks run at 200, 50 and 20 ps step limits at ss and at 2 and 2.5
ps at ff.

## Sources in the logic's place stepped the probe differently

At ff the placing pair read the closed loop 1.10 MHz faster than the open-loop probes, whose preset it would have
moved below its fine code. The two decks' clk0 edges drifted apart at 0.26 ps a nanosecond from the ring's release,
long before the first reference edge. The probe, with sources in the logic's place, stepped at the bound throughout
(1,600 points from 1 to 5 ns); the run's deck, with the logic through its bridges, took 1,786, 820 of them cut
short at the ring's edges. Trap's phase error at 100 points a cycle is a few parts in 10,000, about 1 MHz at 4 GHz,
so the frequency followed the step sequence. The run's own deck with the reference held off, run for 3 ns, gave its
edges to 0.001 ps. The probes now run that deck, the logic held in reset and the reference held low, with the
step guide's bursts every period from 5 ns as the runs have them after their first reference edge.

## The dividers bench's held point at ff on the new ring

The first CI run with the scaled ring, the hand-written counter and the detector's dummy load stopped the dividers
bench at ff: the operating point of its first range run (range 0, band 31, fine 63, ring held) failed with a time
step too small. The dividers bench had not been run at ff since the ring was scaled. Its decks now give the lvlups'
n outputs high as nodesets, as the tuning runs and the clocks bench do.

## A detector probe left the prefix's grid at ff

The same CI run stopped the detector bench at ff in its seeds: seed 16's 78th probe met the edge from 450.02 ps, not
from the prefix's 50 ps grid point at 450 ps, so its steps through the edge were not those of one continuous run.
The detector bench had not been run at ff since the dummy stage's 2 fF load. A probe whose restart leaves the grid
now runs again as both cycles in one run, at the prefix's steps, and the bench prints how many did
(whole_probe_runs).

## Lock detection waited for toggles that tracking does not give

The first lock detector asked for a window with no run of one early sign longer than 8 cycles, the rule that
detects settling in acquisition gear. In tracking gear the kick alone moves the phase, 0.2 ps a reference cycle at
4 GHz, so one 2.5 ps step of the modulator takes about 12 cycles to undo, and a locked loop never met the rule: the
logic bench's cold starts with lock points at 16.0, 24.0 and 39.5 counted exactly W in every window and never raised
lock. A lock window now allows runs up to 64 cycles, the loss-of-lock limit, and the settling rule of acquisition
keeps its 8.

## The known hop's raised integral step went the wrong way

The integral step is 1 << shift fraction LSBs, so raising it means a larger shift. The first drift tracker lowered
the shift for a hop across a known boundary, which made the step smaller, and the hop raised loss-of-lock in the
first smoke run. The hop now adds up to 4 to the shift (at most 16 times the step, capped at 15) and takes one back
every 8 cycles.

## The counted band step divided by a difference of zero

The rail retry and the first-crossing hop shift the fine code by the band step, counted in fine LSB as the band
search's step in counts over the fine search's counts per LSB. Taken from two close fine probes that counted the same,
the divisor was zero and the step saturated at 63, so the retries in the logic bench failed at three of four starting
phases. The fine search's count difference now comes from its first probe and the probe farthest from it, 8 to 14
LSB apart. A dead ring gave the same zero, and with the fine margin at 1 the search then accepted fine 62 and waited
in acquisition for ever. The search now fails calibration when the second band window counts within one edge of the
first, eight bands away, which a working ring never does (about 20 counts or more at N = 16, range 0, ss, W = 256),
and the logic bench holds a dead ring and a ring stuck at several frequencies.

## A retry accepted a fine code that no probe bracketed

The model bench's start with the range fixed at 3 and N = 10, whose 2.5 GHz target lies below band 0 of that range
(band 0 at fine 0 runs about 2.9 GHz at tt), neither locked nor failed calibration. The band search ended at band 1,
the fine search counted fast at every probe and ended at 2, inside the margin, so the retry stepped to band 0,
shifted the fine code up by the counted band step and repeated the last two fine steps, which ended near 40. That
result lay inside the margin and was accepted, although every probe had counted fast, and the loop waited in lock
detection. A fine result is now accepted only when its pass brackets the target (one probe slow and one fast, or one
within an edge of W), and a retry that does not bracket it runs the whole fine search at the new band before
calibration fails. The logic bench holds the case as no_reach_bottom.

## Calibration-fail came late where no band reaches

The model bench's start with the range fixed at 3 and N = 10 raised calibration-fail 24.4 µs after reset at every
corner (model runs by hand), 0.6 µs inside the 25 µs the specification allows, and a target in a gap between two
bands took 7,377 reference cycles (29.5 µs) in the logic bench: each retry ran a shifted pass and then the whole fine search before failing. A retry
after a pass that counted on one side at every probe now first probes the new band's near end (fine 0 stepping up,
fine 63 stepping down), and a step into band 0 or 31 first probes its far end; a probe still on the failed side ends
the search at once. The model bench's start now fails at 15.0 µs at tt, ss and ff (clean-clone CI run of commit
4ef781e, model), and the logic bench's three no-reach starts at 3,193, 3,713 and 3,982 cycles, each checked against
6,250.

## The fine DAC's thermometer units stepped the wrong way first

The fine DAC's 'either' and 'both' units, the 16-LSB units that codes 16 and 48 add, were switched into fsum by an
active-high NMOS and dumped to vdd by a PMOS, so their 768-fin drains swung between fsum and vdd at every code change
across 15/16 or 47/48. Each swing put the drain's charge into fsum, and the output current first moved the wrong way
for about 1.5 ns. In the bands bench's walk (tt, range 1, the 4 GHz vring, each code held 4 ns) the step 47→48
missed 4.84 LSB·ns against its final current and 48→47 3.91, 15/16 2.92 and 2.25, every other step at most 0.50,
where a one-LSB step held one reference period carries 4 LSB·ns; at ss and ff 47→48 missed 4.15 and 5.37. So each
acquisition step across those codes moved the ring the wrong way for most of its first period. The DC transfer stayed
monotonic, so no DC sweep showed it. Both units now switch through a PMOS and are dumped by an NMOS follower from vdd,
as 'upper' and the binary units are, at the same sizes, driven active low by a NOR2 and a NAND2 of fine5 and fine4,
one gate from the pins like the other bits. The largest miss of any step is now 0.72, 0.95 and 0.56 LSB·ns at tt, ss
and ff (bands bench runs by hand, schematic), and the bands rows and the kick's steps moved by less than their
run-to-run spread.

The settling-run form does not show the fault as a failure. With the old cell at tt, its runs at 15/16 and 47/48
with the gear request on lock detection's settled flag reached tracking gear at cycles 118 and 128 and held 65 and 72
cycles (TIE 7.24 and 5.36 ps), and a run at 40/41 reached it at cycle 118, although the 47/48 run's own waveforms
carried the wrong-way steps (47→48 lost 12.6 MHz·ns of the ring's frequency integral over 3.5 ns, 4.8 LSB·ns). The
whole transistor loop shows it (`make loop-boundary CORNER=tt BOUNDARY=47`, old cell, commit 2126601, reference
period 3.985 ns from the deck's own probes at fine 47 and 48): it left acquisition with a limit cycle of −14 to +14 ps,
reached tracking gear at cycle 128, and then, with the modulator toggling between 47 and 48, the phase walked from
about 3 ps to 10.6 ps over the last 50 cycles without turning, so it held no cycle within ±5 ps (lock error 10.57 ps
over the last 32 cycles, TIE 7.04 ps, largest line −33.8 dBc; 8,642 CPU seconds, schematic).
With the mended cell the same run at 47/48 reached tracking gear at cycle 118 and held the last 64 cycles within
±5 ps (lock error 3.40 ps, TIE 3.52 ps), and at 15/16 it held 51 (2.93 ps, TIE 4.03 ps; both on commit 2da6434's
cells, schematic).

## Cold starts at N = 16 hung from some starting phases

bbpd is a sense-amplifier flip-flop: at refclk's rise it decides early whenever fbclk is high, not only when fbclk's
rising edge came first. div58's output was high from the reload through count 4, 2 + mod of its 5 + mod d2 cycles:
62.5% of the feedback period at N = 16, 57% at 14, 50% at 12 and 40% at 10. While acquisition slips through whole
cycles, the decisions then average towards early at N = 16, the integral path winds towards slow, the fine code
reaches the bottom clamp and the phase never stops slipping. Acquisition leaves only on lock detection's settled flag,
so no flag rises and the driver sees only its own time-out. The model bench's detector decided on a 50% region at
every N and tried four phases at N = 16, so it could not show this. Its oscillator now gives fbclk div58's own high
time, its detector decides early while fbclk (moved by the measured offset) is high, and N = 16 starts from 32
first-edge phases. With the old count (commit e74fe2b, model bench runs by hand), 4 of 32 starts at tt never raised
lock within 30 µs (phases 10, 28, 29 and 30 of 32: fine code 0 to 8 at the end, the phase still slipping about ten
cycles in 400); none hung at ss or ff.

div58 now holds fbclk high half of every period. The output flip-flop's next-state gate ends the high time one count
earlier at moduli 7 and 8, and for the odd moduli a latch open while the clock is low adds half a d2 cycle, which is
one ring period. mod0 enters before that latch, so a modulus change after out falls cannot raise fbclk again; the
first cut took it after the latch, where such a change would have raised fbclk for up to half a d2 cycle, and was
changed before any run. The next-state gate and the latch's NAND each had a stack node between two off devices in
reset at N = 16, and the model bench's ring run at range 3 then found no operating point at ff with any of its four
solver settings; a 1-fin pull-down on reset on each node, as on the clock gate's stack, gives the point again. The
first solver setting now misses more held points: of the 30 held decks of one CI run that hold div58 (the model
bench's four ring runs, the loop bench's four whole-deck operating points and its ring fit, and the dividers bench's
count run, at each corner), it missed 17 with this cell and 1 with the old one (the model bench's range 3 at ff), and
the next setting found every one, in runs of those decks' operating points by hand with each cell. With the pull-downs
left out, or made pull-ups, the first setting missed 2 and 8 and one deck found no point at any setting; with the
pull-down on the next-state gate's node only it missed 6 and found every point; on the latch's NAND only, or with
parallel devices on bit2 and out_n in their place, it missed 10 to 13 and 1 to 7 decks found none. The misses follow
no pattern that these nodes explain. The cell keeps both pull-downs, so that no node floats in reset, as none did in
the old cell, and the benches keep their lists of settings. In the CI run of commit 2fcb201, fbclk's high time is
within 0.125, 0.268 and 0.107% of half the period at tt, ss and ff (dividers bench, row fbclk_duty, at most 1%, an
eighth of the 12.5% that hung), and with the model's fbclk high half the period all 36 starts lock at every corner
(model bench): N = 16 in 15.46 to 16.89 µs at tt, 15.95 to 16.83 at ss and 15.46 to 16.98 at ff. Every other row held
at every corner. The logic bench's loop model already decided on half the period and placed fbclk's fall there; it now
names that as div58's high time.
