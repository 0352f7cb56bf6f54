Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding below
was worked through with numbers against the plan, and the plan was fixed. The last column names the test or run that
covers the finding in this project, or says that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bias current goes as 1/(µR²). Resistors alone move it from −24% to +38% over the corners, and the crossings
       from about 0.5× to 2×. A fixed 2.0 to 5.2 GHz band range then reaches 4.02 GHz at ss and starts at 2.50 GHz at ff.
     - high
     - A 2-bit range code on the bias scales every DAC reference (×0.75 to ×1.8) and is chosen first.
     - bands bench at tt, ss and ff in CI (range_low, range_high, band_overlap). The crossings are not run by the project's benches yet.
   * - R2
     - A binary band search with the fine code at mid-scale can leave the target up to a band step plus a count away,
       beyond the fine reach, in about one start in five. The fine code then sits on a rail with no flag.
     - high
     - Band search with fine held, W = 256, nearest count kept, fine range 1.8 band steps, a rail retry, and an
       acquisition gear on the integral path.
     - logic bench (cold starts at N = 10, 12, 14 and 16 with the target at a band's low and high edge); model bench
       cold starts at N = 16 and 10 at tt, ss and ff (lock_time).
   * - R3
     - The ring swings 0 to vring (about 0.4 V at 2.5 GHz), but div2 and the buffers run from vdd. Their PMOS see
       little gate drive, so the TSPC loses its dynamic node and the buffer draws crowbar current.
     - high
     - A differential level restorer (lvlup) before div2 and each output buffer, in identical instances.
     - clocks bench at 2.5 and 4.0 GHz and dividers bench at the ring's lowest and highest frequency, at tt, ss and ff.
   * - R4
     - With a ±0.4 ps kick and 1.2 ps rms at the detector, the linearised gain gives about 15 MHz of tracking bandwidth
       at ff, against the 10 MHz limit.
     - high
     - Tracking kick ±0.2 ps with a 2-bit trim, integral step a twentieth of it, budget taken at ff.
     - kick bench (step_track_mhz at every corner). The bandwidth row of the model is not built yet.
   * - R5
     - A band hop learned from counts is good to ±3 LSB (7.8 MHz), but tracking holds only 0.2 MHz, so the phase runs
       away and loss-of-lock fires at every hop.
     - high
     - Hop size learned from the accumulator across the previous hop, each hop in acquisition gear with the flags held.
     - Replaced by R17's fix. logic bench (drift_first_crossing, drift_known_boundary). The model's long run with a
       temperature ramp is not built yet.
   * - R6
     - A steered kick scaled ×10 drops its mean current by 9 Ip at the gear change, 3.6 MHz beyond what tracking holds.
     - medium
     - The kick sources +Ip or sinks −Ip, so its mean is zero in both gears. The gear changes before lock detection.
     - Replaced by R11: the kick has no gear now, and its gear-shift figure is gone.
   * - R7
     - The modulator's carry wraps: a 6.10 accumulator gives 0 to 64, and 64 on six bits reads 0.
     - medium
     - The integer part is clamped to k…62−k, so that neither the carry nor the ±k acquisition step wraps.
     - RTL clamp in loop_filter; logic bench with each rail held for 4,000 cycles in both gears (rail_high_tracking,
       rail_low_tracking, rail_high_acquisition, rail_low_acquisition).
   * - R8
     - The detector's output changes 30 to 60 ps after the refclk edge on which the logic would capture it, so decisions
       are lost or doubled.
     - medium
     - early is captured on the falling edge of refclk.
     - RTL capture in loop_core and pll_logic; logic bench (capture_falling_edge: early changing 10 ps before and after
       the falling edge). The flow's constraints are not built yet.
   * - R9
     - At about 3.6 ms a point the lock run takes 19 minutes and the step runs 25 and 52 minutes a corner.
     - medium
     - The lock run stays on transistors. The steps use the two-run form, and the transistor run measures the kick's
       step against the model's.
     - The cost of each loop run is recorded in the README. The loop bench prints kick_step_error_pct at tt, ss and ff
       from the transistor runs (row kick_model).

Second review
-------------

A second reading of the plan and the specification raised five more cases. None was simulated when it was raised.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 4 GHz the frequency search ends with fbclk up to 1.9 ns from refclk. In acquisition gear the phase first
       crosses zero after about 93 cycles with the integrator 37 MHz off, and settling takes about 3.8 µs against a
       1.5 µs budget. The transistor loop starts at 20 ps, so it can't show this.
     - high
     - Restart the dividers in step with refclk before acquisition, change gear on detected settling, and measure
       lock_time from the worst starting phase.
     - The gear request follows detected settling (32 cycles with no run of one sign over 8), and the model bench's
       cold starts put the ring's first feedback edge at 32 points of its period at N = 16 (lock_time). The dividers
       are not restarted in step with refclk. Listed as pending.
   * - S2
     - A binary fine DAC under mismatch: code 31 to 32 switches 63 units, so that step has a sigma of about 2.4 LSB. A
       reversed step gives the integral path positive feedback, and a wide one adds dither jitter.
     - high
     - Segmented coding, so that a dithered step switches one small unit, and every fine step measured with the fixed
       mismatch seeds.
     - fine_dac and the bands bench (fine_step_min_lsb, fine_step_max_lsb).
   * - S3
     - A first drift hop with a counted estimate wrong by 7.8 MHz peaks the phase error at about 42 ps in acquisition
       gear, with the lock flag held.
     - high
     - Ramp the band change in over many reference cycles while the loop tracks it, and hold the TIE limit across a
       first hop in the model.
     - Not built yet (drift tracking, model long run). Listed as pending.
   * - S4
     - The range code is fixed after start-up. A part started at 4 GHz near the top of its bank runs out of bands when
       temperature drift forces two hops upward.
     - medium
     - Choose the range so that the starting band has room for the whole temperature drift both ways, and run ramps
       between −40 and 125 °C both ways.
     - Not built yet (frequency search, drift tracking, model ramps). Listed as pending.
   * - S5
     - After a band step the rail retry repeats only the last two fine steps, which move the code by at most 12 LSB,
       against a needed move of about 35 LSB.
     - medium
     - Hold the fine code at 32 in the band search, and on a retry shift the fine code by the measured band step before
       repeating the last steps.
     - Built: the band search holds fine at 32, and a retry shifts the fine code by the counted band step before it
       repeats the last two fine steps, with the whole fine search at the new band where those do not bracket the
       target. logic bench (fine_result_low_rail, no_reach_bottom).

Review of the first closed loop
-------------------------------

The first loop's netlists, benches and logic were read as at a design review, and each fault below was worked through
from the files with numbers. The fix of R11 replaces that of R6. R16 to R18 came from a further reading of the revised
plan against a cycle model of the loop arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The ring's main inverters form one loop of eight inversions, so "even phases high, odd phases low" is a DC state
       in which each hold inverter loses to a main one. The benches started the ring with a current pulse on ph0, and
       the operating points that failed (ff, one mismatch seed) sat next to that latch.
     - high
     - A ring enable, driven by the logic through a kit inverter, holds ph0 low and ph4 high until released, so every
       phase pair is complementary and the ring starts in its differential mode. No deck puts a source on a phase.
     - startup bench (row startup: runs that fail to oscillate after a supply ramp and the release, 20 seeds, lowest and highest setting) at tt, ss and ff in CI; every bench starts the ring by its enable.
   * - R11
     - The kick's up and down currents came from 1-fin devices at about 30 nA with no mismatch applied. One sigma
       changes their ratio 2.5 to 3.5 times, so the ×10 gear moved the kick's mean by about 0.7 MHz.
     - high
     - One steered source with no gear; the acquisition gear is ±k fine LSB in the logic. Mismatch on every device.
     - kick bench (row kick_step on every one of nominal and 20 seeds) at tt, ss and ff in CI.
   * - R12
     - A gear change at an instant picked on the model: after acquisition the integrator can be 1 MHz off, and the
       tracking kick walks the phase 19 to 33 ps before the integral path absorbs it.
     - high
     - A staged change by a fixed rule in the RTL: the integral shift drops by one every 4 reference cycles, then the
       digital proportional step ends. The loop is judged at that rule.
     - gear module in the RTL; loop bench runs the rule in the behavioural loop from ±50 ps and ±one count at eight
       request phases (model figures), and the settling run at tt, ss and ff runs it with the transistor detector
       and DACs. Stages are 8 cycles since R23.
   * - R13
     - TIE against the clock's own best-fit period hid a 0.4% frequency error. The run started at 20 ps, its own lock
       limit. The detector window was the sweep step by construction.
     - medium
     - TIE against Tref/N with only the mean removed, a 50 ps start, settling within 5 ps, and a window found by
       bisection.
     - tcltest cases of TIE (0.4% frequency error, ramp), held cycles and the window search; detector bench (row
       detector_window by bisection); the loop bench's settling run starts 50 ps off and stops by a count of held
       cycles (rows lock, lock_hold, tie at tt, ss and ff).
   * - R14
     - The kit cells carry their layout parasitics, so the whole loop costs 21 ms a time point and one settled run
       takes about an hour a corner.
     - high
     - The two-run form in CI at every corner; the whole transistor run as a recorded make target.
     - The loop bench runs both runs of the two-run form at tt, ss and ff in CI, side by side with the model runs;
       the README records each corner's time. make loop-full runs the whole transistor loop outside CI; its last
       run is recorded in the README.
   * - R15
     - The kick was measured at codes the loop never runs, with a small load standing in for lvlup's input, so its step
       in the loop at ff is about 1.6 times the measured one.
     - medium
     - Measure the kick at the loop's own codes with the real lvlup loads; the trim follows a rule the logic runs.
     - kick bench at the codes of ::blocks::tune, with four lvlup instances, trim by the rule in the README. The model bandwidth row is not built yet.
   * - R16
     - The ten-cycle transistor run can't start in lock from the settling run's codes: one fine LSB of fit error walks
       the phase about 20 ps in ten cycles, and a 40 ns record can't resolve the subharmonic spurs.
     - high
     - Start from a short ring-and-divider run at the settled codes; TIE and spur also from a settling-run hold of at
       least 128 cycles with a windowed FFT.
     - tcltest cases of a 1 MHz offset over ten cycles (about 10 ps of TIE) and of fref/8 and fref/32 tones within 0.2 dB.
       The RTL loads a preset fraction at reset for the start in lock. make loop-locked probes the whole deck at the
       integer code and one above, places the preset fraction by a five-cycle pair and judges a ten-cycle pair
       (R21); the settling run's hold of 64 cycles gives TIE and spur by a windowed FFT. Both in the loop bench at
       tt, ss and ff.
   * - R17
     - A drift hop in acquisition gear while locked gives a 20 to 24 ps limit cycle and a −19 dBc tone at fref/8.
     - high
     - A known boundary hops in tracking gear with its own hop size from a table; a first crossing uses acquisition
       gear with lock lowered.
     - logic bench (drift_known_boundary, and drift_first_crossing with a two-count error in the counted hop). The
       model's long run across two hops is not built yet. Listed as pending.
   * - R18
     - The search accepts a fine result of 4 whose lock point is 1.2, inside the clamp, so the mean code sticks at 2
       once k goes to 0 and lock never asserts.
     - medium
     - Accept a fine result only k + c + 1 LSB inside the DAC's ends, and measure "near a rail" from the clamp.
     - logic bench (fine_result_low_rail: lock point 1.2, the retry locks in the next band; fine_result_high_rail:
       lock point 62.1 in band 31, calibration-fail). The search probes even codes only, so results of exactly 4 and 59
       do not arise.
   * - R19
     - The detector's tail node floated while refclk was low, so fbclk's edges rang it above the supply, the
       settling run's probe stopped at ss, and the first decision after the operating point differed from later ones.
     - high
     - A PMOS precharge resets the tail with the drains and sense nodes while refclk is low. The loop decks run at the
       default tolerances and gmin.
     - detector bench at tt, ss and ff (offset, window, seeds) with the history effect gone; the loop bench's settling
       run at tt, ss and ff, whose decks stop at some step limits on fbclk's edges into the detector with refclk low
       and are run again at the next (design notes).
   * - R20
     - The loop deck had no start of its own: div2's dynamic node held only by leakage, and a counter of kit
       flip-flops with no reset and several DC states, held by a source on fbclk and a pasted counter state.
     - high
     - A leakage keeper on div2's dynamic node and a hand-written static counter held in reset while the ring's
       enable is low. Every loop deck finds its own operating point with no source on a block's net.
     - dividers bench at tt, ss and ff (count row, first edge after release); every deck of the loop bench at tt, ss
       and ff, whose operating point comes from the deck itself (KLU, or the sparse solver where KLU misses it, as at ss).
   * - R21
     - The ten-cycle transistor run could not fail: started within 2 ps and 0.2 MHz, ten cycles stay within about
       10 ps with the kick reversed, and the spur was read only at multiples of fref/2.
     - high
     - Two runs started 4 ps late and 4 ps early, each of which must move its error back towards zero; the kick and
       the residual fitted on both, with the residual within 0.05 MHz; the spur also read as the largest tone of the
       settling run's hold.
     - loop bench at tt, ss and ff (transistor runs, kick_model, spur); the kick polarity fault applied by hand to a
       copy stops the transistor runs (README).
   * - R22
     - The 0°-to-90° spacing missed at 2.5 GHz at every corner and the duty cycle at ff: relative mismatch on a ring
       with little device area, and lvlup's unequal rise and fall.
     - high
     - The ring's devices carry the phase load in place of ideal capacitors, scaled up with the DACs, the kick and the
       bias; lvlup's input pair larger and its edges balanced.
     - clocks bench over 20 seeds at 2.5 and 4.0 GHz at tt, ss and ff, and the other benches rerun on the new ring;
       power from the transistor runs.
   * - R23
     - The gear change dropped the proportional step 20 to 28 times at once after 4-cycle stages, and the model's
       phase reached 11.5 ps after tracking was set.
     - medium
     - Stages of 8 cycles: the integral shift drops by one a stage, then k by one LSB a stage, and tracking is set as
       k reaches 0.
     - loop bench's model runs at tt, ss and ff (row gear_peak_ps); the settling run's gear change.
   * - R24
     - Fine 15/16 and 47/48: the thermometer units' drains swung to vdd, so those steps first moved the current
       the wrong way (4.8 LSB·ns).
     - high
     - PMOS switches, NMOS dumps, as the binary units.
     - bands bench fine_glitch; loop bench boundary runs; make loop-boundary.
   * - R25
     - bbpd decides early while fbclk is high, and div58 held fbclk 62.5% of the period at N = 16: cold starts hung.
     - high
     - fbclk high half of every period.
     - model bench, 32 phases; dividers bench fbclk_duty.
