# schooner-clock

schooner-clock is a 2.5 to 4.0 GHz clock PLL for the DRAM PHY of a memory controller, designed at transistor level on
the ASAP7 predictive FinFET models at 0.7 V ±5% and −40 to 125 °C. A 250 MHz reference is multiplied by an even N
of 10 to 16, and the PLL drives a 0° and a 90° clock to the PHY's clock-tree roots.

The loop is a hybrid bang-bang PLL. A sense-amplifier flip-flop samples the feedback clock on each reference edge.
Its early/late decision steers one small current source into the ring's supply node, or into a dump held at the same
voltage, for the whole reference period (the proportional path). It also steps a digital accumulator (the integral
path), whose fraction a first-order delta-sigma modulator dithers onto the ring's 6-bit fine DAC. A range code on
the bias and a 5-bit band DAC place the ring near the target. Acquisition is digital: the logic adds ±k fine LSB to
the modulator's output and uses a larger integral step, then leaves that gear in fixed stages, so the analog kick
never changes gear.

```
 ref_in ─50Ω─► refrx ──refclk──────────────┬─────────────────────────────► logic clock (250 MHz)
                                            ▼
                        fbclk ───────────► bbpd ──early──┬──► kick ──Ip──┐
                          ▲                              └──► loop_filter, dsm ──► fine[5:0]
                          │                                                │   band[4:0], range[1:0]
                        div58 ◄── div2 ◄── lvlup ◄─ ring ◄── vring ◄── band_dac + fine_dac + kick
                        (N/2 = 5..8)                 │ ph0..ph7 (0 to vring), enable
                                    bias (range) ────┘        └──► lvlup ─► obuf ──► clk0, clk90
```

## Results

Every figure below comes from the schematic netlists (nothing is drawn on ASAP7), printed by the named bench in a
run of `.ci/run` on a clean clone of commit 2fcb201 (see Running it), through `signoff run` at each corner. The kick,
clocks, start-up and detector benches draw threshold mismatch with fixed seeds 1 to 20 and report the worst run (the
detector its spread).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lowest frequency, band 0, fine 0 | ≤ 2.5 GHz | 2.077 | 2.238 | 1.901 | bands, schematic |
| highest frequency, band 31, fine 63 | ≥ 4.0 GHz | 5.064 | 4.694 | 5.044 | bands, schematic |
| least band overlap | ≥ 20 % | 92.9 | 97.3 | 98.2 | bands, schematic |
| range code picked | | 1 | 1 | 1 | bands, schematic |
| smallest fine step, 20 seeds | ≥ 0.25 LSB | 0.670 | 0.749 | 0.589 | bands, schematic |
| largest fine step, 20 seeds | ≤ 2 LSB | 1.279 | 1.230 | 1.348 | bands, schematic |
| largest charge a fine step misses, every step up and down (fine_glitch) | ≤ 2 LSB·ns | 0.72 | 0.95 | 0.56 | bands, schematic |
| runs that fail to start, 42 | 0 | 0 | 0 | 0 | startup, schematic |
| kick step, nominal and 20 seeds | 0.1 to 0.4 MHz | 0.236 to 0.283 | 0.200 to 0.224 | 0.242 to 0.293 | kick, schematic |
| ring gain near 4 GHz | | 0.635 MHz/µA | 0.449 MHz/µA | 0.672 MHz/µA | kick, schematic |
| duty cycle error, 2.5 and 4.0 GHz, 20 seeds | ≤ 2 % | 0.599 | 0.723 | 0.602 | clocks, schematic |
| 0°-to-90° spacing error, 20 seeds | ≤ 3 ps | 1.868 | 2.332 | 2.487 | clocks, schematic |
| feedback count errors | 0 | 0 | 0 | 0 | dividers, schematic |
| fbclk's high time against half its period, every modulus (fbclk_duty) | ≤ 1 % | 0.125 | 0.268 | 0.107 | dividers, schematic |
| detector offset | ≤ 1 ps | 0.387 | 0.386 | 0.227 | detector, schematic |
| detector window | ≤ 1 ps | 0.0068 | 0.0090 | 0.0079 | detector, schematic |
| detector offset sigma, 20 seeds | | 0.48 ps | 0.68 ps | 0.34 ps | detector, schematic |
| lock error (lock_typical at tt, lock) | ≤ 20 ps | 4.50 | 6.69 | 6.81 | worse of settling run (last 32 cycles) and transistor runs (ten cycles) |
| settling run, last 32 cycles | | 3.61 | 3.51 | 2.02 | settling run, ring model on transistor blocks |
| transistor runs, largest error of ten cycles | | 4.50 | 6.69 | 6.81 | transistor runs, schematic |
| cycles held within ±5 ps (lock_hold) | ≥ 32 | 72 | 66 | 65 | settling run |
| TIE of clk0, peak to peak | ≤ 10 ps | 5.29 | 5.61 | 6.91 | worse of settling run's hold (5.05, 3.89, 6.91) and transistor runs |
| spur (at ss; stretch −35 dBc) | ≤ −30 dBc | −39.5 | −43.9 | −36.3 | worse of settling run's hold and transistor runs, below |
| power of the analog blocks | ≤ 12 mW at tt | 5.75 mW | 5.14 mW | 7.04 mW | transistor runs, schematic |
| kick's step in the loop against the kick bench (kick_model) | ≤ 20 % | 1.3 | 4.7 | 8.7 | transistor runs, schematic |
| largest phase error after tracking is set (gear_peak_ps) | ≤ 10 ps | 5.70 | 6.18 | 6.34 | model, worst of 32 runs |
| whole deck at the preset against the ring model (preset_model) | ≤ 1 LSB | 0.23 | 0.39 | 0.18 | transistor probes against the settling run's fit |
| lock point on fine 15/16 and 47/48: lock error (boundary_lock) | ≤ 20 ps | 2.79 | 2.99 | 2.40 | settling-run form, worse of two runs |
| the same: cycles held within ±5 ps (boundary_hold) | ≥ 32 | 65 | 65 | 67 | settling-run form, fewer of two runs |
| the same: TIE of clk0 over the last 64 cycles (boundary_tie) | ≤ 10 ps | 6.19 | 6.38 | 5.61 | settling-run form, worse of two runs |
| cold start to lock flag through the driver (lock_time) | ≤ 25 µs | 17.20 µs | 17.31 µs | 17.26 µs | model bench, worst of 36 starts |
| start with no reachable band to calibration-fail (cal_fail_time) | ≤ 25 µs | 15.00 µs | 15.00 µs | 15.00 µs | model bench |
| failed checks of the logic bench (logic_bench) | 0 | 0 | | | logic bench, RTL in Icarus |
| outputs unknown after reset (logic_reset) | 0 | 0 | | | logic bench, RTL in Icarus |

The spur row is the larger of two runs and two lines each. The settling run's hold (64 cycles) gives the reference
spur (the larger line at fref and 2 fref either side) and the largest tone anywhere in the spectrum: at tt the
largest tone, −39.5 dBc at +11.2 MHz from the carrier, sets the row (reference spur −94.1 dBc); at ss the
transistor runs' largest line at multiples of fref/2, −43.9 dBc, sets it (the settling run's largest tone −46.3 dBc
at −99.6 MHz, reference spur −89.3 dBc); at ff the settling run's largest tone, −36.3 dBc at −13.1 MHz (reference
spur −95.5 dBc; transistor runs −41.3 dBc). The transistor runs' ten cycles resolve only multiples of fref/2.

The two boundary runs of each corner reached tracking gear at cycles 118 and 118 (tt), 127 and 128 (ss), 117 and 118
(ff), for 15/16 and 47/48 in turn; the main settling run, whose request comes at cycle 32, reaches it at 95 (103 at
ss).

The kick_model figure at ff, 8.7%, is the transistor runs' 0.231 MHz against the kick bench's 0.254 MHz at the same
codes; at tt and ss the two agree within 1.3% and 4.7%. The design notes keep the earlier finding that the step in the
whole loop reads lower than the kick bench's.

The loop bench runs the behavioural loop (the Verilog-A oscillator on the corner's measured Kfine and kick, the RTL
through d_cosim) 32 times a corner: from a 50 ps late or early start, one count fast or slow, with the gear request
at each of cycles 32 to 39, at a 40 ps maximum step. These are model figures, the worst of the 32 runs.

| Model figure | tt | ss | ff |
|---|---|---|---|
| Kfine, measured | 2.65 MHz | 2.12 MHz | 2.76 MHz |
| kick step, measured | 0.253 MHz | 0.200 MHz | 0.254 MHz |
| k, acquisition shift, tracking shift | 2, 8, 2 | 3, 8, 2 | 2, 8, 2 |
| gear change, request to tracking | 63 cycles | 71 cycles | 63 cycles |
| lock error, last 32 cycles of the run | 3.43 ps (166 cycles) | 4.92 ps (174) | 2.19 ps (166) |
| last cycle beyond ±5 ps | 107 | 140 | 102 |
| cycles held within ±5 ps | 59 | 34 | 64 |
| peak phase error | 61.5 ps | 59.7 ps | 60.9 ps |
| largest phase error after tracking is set | 5.70 ps | 6.18 ps | 6.34 ps |

### Cold start: the model bench

The model bench fits a Verilog-A oscillator (`model/osc.va`, continuous time, phase by `idt`) to transistor runs at
the corner and then starts the PLL from power-up through the C driver. The fit takes the ring with its four lvlup and
the dividers, fed by the transistor bias, DACs and kick, at 13 settings over every range code (the bands from 0 to
31), and fits the ring's current and frequency against vring with quartics. DC sweeps of bias, band_dac, fine_dac and
kick into a held vring give each DAC bit's current at each range code. The oscillator solves vring where the ring's
fitted current meets the DACs', so the range, band and fine codes move it as the transistors do, and it divides by N
from the modulus code, with fbclk high for div58's count, half the period. Three runs of 16 probes measure the
detector's offset (refrx and bbpd). The behavioural detector decides as bbpd does: early when fbclk, moved by that
offset, is high at the reference edge. The output buffers and the PHY load are not in the fit runs, since the lvlups
keep them off the ring.

The logic, the bus master and the driver run through d_cosim as one library (`make bringup`). Each start lasts 30 µs
from the release of power-on reset. The phase at the start of acquisition is arbitrary, so N = 16 starts with the
ring's first feedback edge at 32 points of its period and N = 10 at four; each of the 36 must raise lock and keep it,
hold the phase within 20 ps for 32 cycles after the flag, and see the driver report lock; lock_time_us is the worst
time from the release to the flag. The start with no reachable band fixes the range through the driver (range 3
with N = 10, whose 2.5 GHz lies below band 0 at fine 0 of that range by the margin printed) and must raise calibration-fail
with no lock flag; cal_fail_us is the time to that flag. A start that fails a check gives its row the run's 30 µs and
says why.

| Model bench figure | tt | ss | ff |
|---|---|---|---|
| cold start to lock flag, worst of 36 (lock_time, ≤ 25 µs) | 17.20 µs | 17.31 µs | 17.26 µs |
| starts with no lock flag within 30 µs | 0 | 0 | 0 |
| N = 16, 32 starting phases | 15.46 to 16.89 µs | 15.95 to 16.83 µs | 15.46 to 16.98 µs |
| N = 10, four starting phases | 16.83 to 17.20 µs | 16.59 to 17.31 µs | 16.63 to 17.26 µs |
| codes at the lock flag, N = 16, first starting phase (range, band, fine) | 1, 16, 42 | 1, 18, 34 | 1, 18, 19 |
| codes at the lock flag, N = 10, first starting phase | 0, 5, 31 | 0, 4, 24 | 0, 7, 20 |
| largest phase error over 32 cycles after the flag | 3.10 ps | 2.78 ps | 2.95 ps |
| start with no reachable band to calibration-fail (cal_fail_time, ≤ 25 µs) | 15.00 µs | 15.00 µs | 15.00 µs |
| whole model against the transistor runs, worst setting | 1.28 LSB | 0.82 LSB | 0.33 LSB |
| fit's ngspice CPU, cold starts' CPU | 928 s, 2,298 s | 763 s, 2,149 s | 1,194 s, 2,492 s |

The lock times come mostly from the search's counted windows, which are the same at every corner: the bias settles
for 1 µs, the range takes two 128-cycle windows, the band five of 256 and the fine code two of 256 and two of 512.

### Long runs on the model

`make model-long CORNER=tt` runs three long starts from power-up through the driver at N = 16 on the model bench's fit,
outside CI. The drift run scales every DAC current by a ramp, as temperature does, from 25 µs: up at 0.5 fine LSB a
microsecond until the fine code reaches the clamp, then down until it reaches the other clamp in the band above, so
that the second hop crosses back over the boundary the first one crossed for the first time. The other two runs write
DIVIDE = 12 once locked, and stop the sequencer during the band search and start it again. They ran once at tt on the
tree of commit 4ef781e (model figures); ss and ff were not run.

| Long run (tt, model) | Result |
|---|---|
| drift, before the first hop (512 cycles on the ramp) | TIE 3.80 ps, largest phase error 2.60 ps, spur −45.1 dBc |
| drift, first hop, band 16 to 17 at 60.8 µs (a boundary not crossed before) | TIE 654 ps, largest phase error 465 ps over cycles −32 to +224 of the hop; lock low for 508 cycles, loss-of-lock low; lock again after it |
| drift, second hop, band 17 to 16 at 143.3 µs (the learned boundary) | TIE 4.72 ps, largest phase error 2.56 ps, spur −47.3 dBc; lock held |
| new N while locked | lock fell 8 ns after the write and rose again 14.35 µs after it at band 6, fine 26; loss-of-lock low |
| stop during the band search | lock 16.23 µs after the new start |

The first hop fails the TIE row by far. Its accumulator moved by the band step that the search counted, about 10 LSB
short of the fitted step of 30.5 LSB, and acquisition gear then pulled the phase back over 508 cycles. The learned
hop back held the row. The open item is in signoff/pending.

### The logic bench

The logic bench (`tests/logic/`, Icarus Verilog) closes the loop of `pll_logic` around a behavioural loop in
SystemVerilog: the ring's frequency from the range, band and fine codes with the plan's steps and spreads, the kick, a
drift of every bank current, a divider by N and fbclk's edges placed to the femtosecond, high half of each period as
div58 holds it, and a bang-bang decision, early while fbclk is high at refclk's rise, that settles 40 ps after refclk.
Each named check prints pass or FAIL with its detail, and the bench prints the count of failed checks. Its 34 checks
cover cold starts at N = 10, 12, 14 and 16 with the target at a band's low and high edge; no reachable band above the
bank, below it with the range fixed, and in a gap between bands, each failing within 6,250 cycles of reset (the
specification's 25 µs); a dead ring and a ring stuck at one frequency; lock points at 1.2 and 62.1 behind the search's
rail results; a first drift hop with a two-count error in its counted size and a hop across a learned boundary; both
accumulator rails held for 4,000 cycles in each gear; reset and stop during calibration; a change of N while locked;
refused register writes; and early changing 10 ps either side of refclk's falling edge. The reset test runs the logic
from power-up with reset asserted and released, starts calibration, and counts every output bit that is X or Z at any
of 6,000 sampled cycles.

### The loop bench

The loop bench runs at every corner. After the block measurements (the tuning runs and the kick bench's nominal run
at the loop's codes) it runs three things side by side, each one ngspice process at a time: the 32 model runs, the
settling run and the transistor runs, each of the last two in a folder of its own (`settle/`, `transistor/`) with its
stderr there, so a long run can be watched. Every figure names its run below.

The settling run keeps refrx, bias, the DACs, kick and bbpd on transistors and the RTL through d_cosim, and replaces
the ring, lvlup, dividers and obuf by a Verilog-A ring (`model/ring.va`, continuous time, phase by `idt`) fitted at
the corner to the transistor ring with all its loop loads, fed by the transistor DACs at eight settings around the
preset (the current it draws and its frequency, both cubic in vring). It starts at the preset less one count with a
50 ps phase error, requests tracking at cycle 32, and runs as a session that pauses every 8 reference cycles: it stops
once it has held 64 cycles within ±5 ps in tracking gear, at most at cycle 320. The last 32 cycles give its lock error
and the 64 its TIE and spurs of clk0 (from the model's phase): the reference spur, the larger line at fref and 2 fref
either side, and the largest tone of the windowed spectrum from three bins to 2 fref either side, wherever it lies.
The ring fit and the settling run each try a list of solver and step settings in turn when one stops with a time step
too small (`tcl/settle/settle.tcl`); in CI at tt and ss the first setting runs, and at ff the fit runs at its second
(the sparse solver) and the settling run at its third (guide corners 2 ps apart in place of 5 ps), with the failed
attempts' CPU counted.

The settling part then runs the same form twice more, with its lock point on the boundaries of the fine DAC's
thermometer units, where a search at another temperature or supply can leave it: halfway between fine 15 and 16, and
between 47 and 48. The fitted ring on the transistor DACs gives both codes' frequencies (each held 8 ns), and the
reference period is moved so that their mean, with the kick at its mean, is 16 times the reference. Each run starts
one count slow and 50 ps late, as the main run does, but its gear request waits for lock_detect's settled flag (32
cycles with no run of one early sign over 8), as the sequencer's does, so a limit cycle that never settles reaches no
tracking gear and holds no cycle. The worse of the two runs gives boundary_lock_error_ps (last 32 cycles),
boundary_held_cycles and boundary_tie_pp_ps (last 64 cycles).

The transistor runs use the whole transistor deck (every block, the PHY load, the RTL through d_cosim). Two open-loop
probes of that same deck, the logic held in reset and the reference held low, at the integer fine code and one above
give the fine step and place the reference on the first feedback edge after 5 ns; the preset fraction puts the mean
on 4.0 GHz. A placing pair of five cycles, one run started 4 ps late and one 4 ps early, reads the frequency that the
closed loop leaves at that preset and moves the fraction by it; then the judged pair of ten cycles runs from the same
starts. Each run must move its error back towards zero (with the modulator's pattern taken out), and the kick's step
and the residual are fitted on the cycles that start at least 1 ps from zero with the fine code unchanged; the
residual must stay within 0.05 MHz and the first error within 2 ps of its plan, or the bench stops as not started in
lock. The probes and runs step at 2.5 ps (2 ps if that stops), with 1.25 ps steps for 150 ps after each reference
edge (in the probes, after each period from 5 ns), since trap's frequency error at these steps is of the order of the
residual (design notes).

The bench prints, as the rows read them: lock_error_ps, the worse of the settling run's last 32 cycles and the
transistor runs' ten; held_cycles from the settling run; tie_pp_ps and spur_dbc, the worse of the settling run's hold
and the transistor runs; power_mw and kick_step_error_pct from the transistor runs; model_gear_peak_ps from the
model runs; and preset_error_lsb, the whole deck's open-loop frequency at the preset codes against the fitted ring
model's, both with the kick at its mean.

The sign-off's kick fault (the steering switches on the wrong phase of early) is aimed at the kick bench. The same
patch was also applied by hand to a copy of commit 7b72f59 and the transistor runs alone (`make loop-locked`'s bench)
were run at tt on the unpatched block measurements: the placing pair read a kick of −0.243 MHz, and the judged pair
stopped the bench with "transistor_late did not correct: its error went from 3.51 ps to 6.41 ps, 5.72 ps without
the modulator's pattern" (kick fitted at −0.221 MHz). The settling run was not run with the patch.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and only its verdict counts: a run is
signed off when its last line is SIGNOFF PASS. It also needs ngspice 45 with the ASAP7 BSIM-CMG model under
`$PDK_ROOT`, Verilator, Icarus Verilog, OpenVAF, Yosys, gcc and Debian's tcl and tcllib, which `make deps` installs or
checks.

| Command | What it does |
|---|---|
| `make loop` | the main job: builds the logic and the model, then runs the loop bench at the typical corner (block measurements, the behavioural loop, the settling run and the transistor runs) |
| `make test` | the tests: the measurement package's tcltest cases and the driver's tests, then `signoff run` on every configuration in signoff/ |
| `make bench BENCH=kick CORNER=ss` | one bench at one corner while designing |
| `make driver-test` | the bring-up driver's own tests (part of `make test`) |
| `make bringup` | the bring-up library for d_cosim: the logic, the bus master and the driver |
| `make loop-settle CORNER=tt` | the settling run alone, after the block measurements |
| `make loop-locked CORNER=tt` | the transistor runs alone, after the block measurements |
| `make loop-full CORNER=tt` | the whole transistor loop from a 50 ps start, settled and held (figures named `full_*`), outside CI |
| `make loop-boundary CORNER=tt BOUNDARY=47` | the whole transistor loop with its lock point halfway between fine 47 and 48, the gear request on lock detection's settled flag (figures named `boundary_*`), outside CI |

CI runs `.ci/run`, which calls `make deps` and `make test`; `make test` runs the tcltests beside the sign-off. A run
on a clean clone of commit 2fcb201 took 3,830 s (64 minutes) and was green (SIGNOFF OPEN, 30 of 38 rows met, the rest
in signoff/pending); the figures above come from that run, on a machine that ran nothing else. The sign-off reported
3,671 s for its benches and 124 s for the two faults, which run after them. The specification aims CI at 30 minutes,
and CI misses that aim by the loop bench. In each loop bench the settling part (the ring fit, the settling run and the
two boundary runs, 38 to 51 CPU-minutes) runs beside the transistor runs (two probes, then the placing pair and the
judged pair, each pair two ngspice processes at once; 62 to 67 CPU-minutes in this run). At ss and ff KLU misses the
whole deck's operating point and the sparse solver, the second setting, finds it. The model bench runs its 37 starts
four at a time. The sign-off starts the benches in the order of their first row, and the locked limits file's rows
come first, so bands and clocks start before the loop; the loop's own rows come first among the project's own. With
the kick bench's seeds four at a time and each loop bench's four processes, more than eight ngspice processes run at
once for most of the run.

The whole transistor loop (`make loop-full CORNER=tt`) ran once on the resized ring, on commit 7b72f59, sharing the
machine with two CI runs for about an hour of its 114 minutes: every block on transistors and the RTL through
d_cosim, from the preset with a 50 ps start, the gear request at cycle 16, and 176 reference edges (the probes with
the step guide, the run without). It settled within ±5 ps from cycle 78 and held the remaining 98 cycles, with a lock
error of 2.70 ps over the last 32, TIE 2.91 ps peak to peak and a largest line of −40.2 dBc at multiples of fref/8
over those 32 cycles, and 5.75 mW. It took 6,439 CPU seconds at 11.3 ms a time point (schematic). ss and ff were not
run.

`make loop-boundary CORNER=tt` ran the whole transistor loop (every block, the PHY load, the RTL through d_cosim)
with its lock point halfway across a thermometer boundary of the fine DAC, the reference period set from the deck's
own open-loop probes at the two codes, from one count slow and 50 ps late, the gear request on lock detection's
settled flag and 176 reference edges. With the fine DAC of commit 2da6434 (schematic, about 8,300 CPU seconds each,
run beside the CI run above):

| Lock point | Reference period | Tracking gear from | Held within ±5 ps | Lock error, last 32 | TIE, last 32 | Largest line | Power |
|---|---|---|---|---|---|---|---|
| fine 47/48 | 3.985 ns | cycle 118 | 64 cycles | 3.40 ps | 3.52 ps | −42.4 dBc | 5.76 mW |
| fine 15/16 | 4.071 ns | cycle 112 | 51 cycles | 2.93 ps | 4.03 ps | −41.3 dBc | 5.66 mW |

The same run at 47/48 with the earlier fine DAC held no cycle within ±5 ps (design notes). ss and ff were not run.

## Blocks

Each analog block is one hand-written SPICE subcircuit in `cells/`, with the reasons for its sizes beside the
devices. Digital inputs from the logic enter each block through a kit inverter inside it.

| Block | Ports | Function |
|---|---|---|
| refrx | ref_pad refclk vdd vss | two inverters, sharp refclk edges from the 50 Ω reference |
| bias | range1 range0 pbias nbias vdd vss | beta-multiplier with start-up; the range code scales every DAC reference |
| ring | vring enable ph0…ph7 vdd vss | four pseudo-differential current-starved stages, eight phases, swing 0 to vring; held by enable |
| band_dac | band4…band0 pbias vring vdd vss | binary PMOS current DAC with a base current |
| fine_dac | fine5…fine0 pbias vring vdd vss | segmented current DAC, three thermometer and three binary bits, degenerated mirrors |
| kick | early trim1 trim0 pbias nbias vring vdd vss | one degenerated source steered into vring while early is low, else into a dump at vring |
| lvlup | inp inn outp outn vdd vss | differential restorer from 0-to-vring to full swing, one on each phase pair |
| div2 | clk d2 vdd vss | TSPC divide-by-2, a leakage keeper on its dynamic node so it has one state while the ring is held |
| div58 | clk mod1 mod0 enable fbclk vdd vss | hand-written /5 to /8 counter of static flip-flops, modulus read at its terminal count, fbclk high half of every period, held in reset while enable is low |
| bbpd | refclk fbclk early vdd vss | sense-amplifier flip-flop and NAND latch, every sense node and the tail reset while refclk is low; early = 1 when fbclk leads |
| obuf | inp inn clk vdd vss | cross-coupled inverter chains driving eight kit INVx4 inputs and 10 fF |

The ring's supply is the current that band_dac, fine_dac and kick push into vring, so the frequency follows that
current. Four lvlup instances keep the ring's phases equally loaded: ph0/ph4 feed clk0, ph2/ph6 feed clk90, ph1/ph5
feed div2, and ph3/ph7 feed a dummy.

The ring's main inverters form one loop of eight inversions, which has a latched DC state. While enable is low the
ring is held with ph0 low and ph4 high, so every phase pair is complementary, and a switched diode on vring takes the
DAC current. The same enable holds div58 in reset, so its first fbclk rise comes on the first d2 rise after the
release. Released, the ring starts in its differential mode. Every bench computes its operating point (or ramps its
supply) with the ring held and the counter in reset and then releases both; no deck puts a source on a phase or on
any other block's net.

Every unit of the fine DAC switches into its summing node through a PMOS and is dumped by an NMOS follower from the
supply, so its drain stays near the summing node in both states and a code step moves the current the right way from
its first nanosecond. The bands bench holds the charge that any step misses against its final current within 2 LSB·ns
(fine_glitch), half of what a one-LSB step carries over one reference period.

The kick's trim is GAIN's field (reset 1), which neither the logic nor the driver changes with the range the search
picks. The rule trim = range, a quarter of the base current a range step on top of the scaling that the range code
gives it through the bias, is for the user to write after calibration.

## Logic

The logic is synthesisable SystemVerilog in `rtl/`, clocked by refclk (250 MHz). Only the feedback counter runs on
fbclk, as a Gray code. early and the Gray count are captured on the falling edge of refclk, because the detector
resolves 23 to 48 ps after the rising edge and the count changes on fbclk's edges, which sit on refclk's rising edge
in lock. The top, `pll_logic`, holds the modules below.

| Module | Function |
|---|---|
| regs | register block on a simple bus; refuses illegal writes with the bus error and changes nothing |
| sequencer | reset, bias settle (1 µs), ring enable, range, band and fine search, acquisition, the staged gear change, lock detection, tracking; calibration-fail when no band reaches the target |
| freq_search | counts fbclk over W reference cycles: range from the bank's two ends, band by a binary search with fine at 32 keeping the nearest count, fine by binary steps on the first and then the last window; a result is accepted only outside the margin of each rail and with the target bracketed by its probes (one slow and one fast, or one within an edge); otherwise the band steps, the fine code shifts by the counted band step and the last two fine steps repeat, with the whole fine search at that band where they do not bracket the target |
| lock_detect | lock on a window that counts W within one edge with no run of one early sign over 64; loss-of-lock on a window off by more, or a longer run |
| drift_track | in tracking, a fine code held within 2 LSB of the clamp for 64 cycles steps the band by one; the accumulator moves by that boundary's hop size from a 31-entry table learned at its last crossing (tracking gear, integral step raised up to 16 times and staged back, lock kept), or by the counted band step on a first crossing (acquisition gear, lock lowered, loss-of-lock held low until the staged change ends) |
| loop_filter | accumulator of 6 integer and 10 fraction bits, gain by shift, integer clamped to k…62−k, loaded by the search and the hops |
| dsm | first-order delta-sigma from the fraction to fine[5:0], plus +k when late and −k when early |
| gear | staged gear change: from the request, each 8-cycle stage moves the integral shift one step to the tracking shift, then lowers k by one LSB, and tracking is set as k reaches 0 |

The search's range rule keeps the range code when the target count W lies between a quarter and three quarters of the
way from the bank's bottom count (band 0, fine 0) to its top (band 31, fine 63), and otherwise moves it one step, at
most three times in one direction. The band search holds the fine code at 32 rather than at 16, so that the nearest
band leaves the lock point within about half a band step of mid-code either way (design review, S5).

### Registers

The bus has a 4-bit word address, 16-bit data, one-cycle write and read strobes, and a response the next cycle with
`pready`, and `perr` when the access is refused. Reserved bits of a write are ignored.

| Address | Register | Access | Fields (reset value) | Refused writes |
|---|---|---|---|---|
| 0x0 | CTRL | RW | [0] start calibration from the beginning (reads 0); [1] stop: back to reset, ring off, flags low (reads 0); [2] manual: run the loop from MANUAL's codes with no search (0); [3] range_fixed: take MANUAL's range and skip the range search (0); [4] drift tracking on (1) | start and stop together |
| 0x1 | DIVIDE | RW | [4:0] N (16); a write from the range step on restarts the search with the new N | odd, below 10 or above 16 |
| 0x2 | WIN_RANGE | RW | [9:0] range window in reference cycles (128) | 0 |
| 0x3 | WIN_BAND | RW | [9:0] band and lock window (256) | 0 |
| 0x4 | WIN_FINE | RW | [9:0] first fine window (256) | 0 |
| 0x5 | WIN_FINE_LAST | RW | [9:0] last fine window (512) | 0 |
| 0x6 | GAIN | RW | [1:0] k (2); [5:2] acquisition shift (8); [9:6] tracking shift (2); [11:10] kick trim (1) | k = 0, or acquisition shift not above tracking shift |
| 0x7 | MARGIN | RW | [5:0] fine accept margin m, a result is accepted within m…63−m (7) | 0, or above 24 |
| 0x8 | MANUAL | RW | [1:0] range (1); [6:2] band (16); [12:7] fine (32) | none |
| 0x9 | STATUS | RO | [0] lock; [1] loss-of-lock; [2] calibration-fail; [3] busy; [4] tracking; [8:5] state (0 reset, 1 bias, 2 enable, 3 range, 4 band, 5 fine, 6 acquire, 7 gear, 8 lock detection, 9 tracking, 10 calibration-fail) | every write |
| 0xA | CODES | RO | [1:0] range; [6:2] band; [12:7] fine | every write |
| 0xF | ID | RO | 0x5C10 | every write |

### Bring-up driver

`driver/pll_driver.c` is the C bring-up code. It talks to the register block through three callbacks (read, write,
wait a number of reference cycles) and a context pointer, so the same code runs on a CPU's bus or in simulation.
`pll_bringup` checks the configuration before it touches the bus, reads the ID, writes DIVIDE, the windows, GAIN,
MARGIN and MANUAL and reads each back, starts calibration, polls STATUS until lock or calibration-fail or a time-out
counted in reference cycles, and reads CODES. `pll_change_divide` writes a new N into a running PLL and waits for it
to lock again. Every refused access, time-out and bad state returns its own error code (`pll_error_name` gives its
name).

In simulation, `driver/bringup.sv` wraps `pll_logic` with a bus master that calls the C side once every refclk edge
through DPI. The C side runs `pll_bringup` as a coroutine (ucontext), so each bus access yields to the simulator
until the access completes. `make bringup` builds the pair into `build/bringup/bringup.so` with ngspice's vlnggen,
which the model bench loads through d_cosim. The library's one input and one output vector carry:

| Input bits | Field | Output bits | Field |
|---|---|---|---|
| 0 | refclk, inverted | 1:0 | range |
| 1 | early, inverted | 6:2 | band |
| 2 | fbclk, inverted | 12:7 | fine |
| 3 | power-on reset | 13 | ring enable |
| 5:4 | N = 10 + 2 × code | 15:14 | modulus |
| 6 | start with a fixed range (for a target no band reaches) | 17:16 | kick trim |
| 8:7 | that range | 18 | lock |
| 10:9 | k | 19 | loss-of-lock |
| 14:11 | acquisition shift | 20 | calibration-fail |
| 18:15 | tracking shift | 21 | tracking |
| 20:19 | kick trim | 22 | driver done |
| 23:21 | sequence after the start: 0 none, 1 write DIVIDE = 12 once locked, 2 stop during the band search and start again | | |
| | | 24:23 | driver result: 0 running, 1 locked, 2 calibration failed, 3 time-out or bus error |

`make driver-test` runs the driver's own tests against a register model in C that refuses illegal writes and can be
told to time out, never lock, fail calibration or return a wrong ID; `make test` includes them.

### Integral path of the loop decks

The loop bench's transistor and settling decks start from preset codes, so they run the integral path alone,
`loop_core`, through d_cosim. ngspice's bridge generator reads no port wider than 32 bits and orders ports its own
way, so loop_core has a 32-bit input vector, a 10-bit preset fraction and the bit gear_on_settled, and the decks take
the order from the generated `inputs.h`. With gear_on_settled high the gear request comes from lock_detect's settled
flag, as the sequencer raises it, and input bit 3 is not used.

| loop_core input bits | Field | loop_core output bits | Field |
|---|---|---|---|
| 0 | refclk, inverted | 5:0 | fine |
| 1 | early, inverted | 10:6 | band |
| 2 | rst | 12:11 | range |
| 3 | gear request | 14:13 | modulus |
| 4 | ring enable | 16:15 | kick trim |
| 10:5 | fine preset | 17 | ring enable |
| 15:11 | band | 18 | tracking |
| 17:16 | range | | |
| 19:18 | modulus | | |
| 21:20 | kick trim | | |
| 25:22 | tracking shift | | |
| 29:26 | acquisition shift | | |
| 31:30 | k | | |
| preset_fraction 9:0 | accumulator fraction loaded at reset | | |

The loop bench sets k from the measured fine LSB for the planned ±5 MHz of acquisition step (k = ⌈5 MHz / Kfine⌉, at
most 3), the tracking shift for an integral step of a twentieth of the kick's step, and the acquisition shift for
about 0.6 MHz a cycle. GAIN holds the same fields, and the model bench's driver writes them from the same rule.

## Benches

Every bench is a command bench: a Tcl script that writes plain ngspice decks around the corner's header and the
bench's cells, runs them, reads the waveforms through the measurement package, and prints its figures. A bench
stops with an error when ngspice reports an error, aborts, or prints a failed measure. The logic bench instead
compiles and runs its two tests in Icarus, and stops when a tool is missing, a compile fails or a figure line is
missing or unreadable.

| Bench | What it runs | Figures |
|---|---|---|
| bands | bias, DACs, ring, lvlup and div2: range codes 1 and 2 at their two ends (0 or 3 too where it could win), every band at the chosen range at fine 0 and 63, the fine DAC at every code over 20 seeds, and the nominal fine DAC into the 4 GHz vring stepping through every code up and down, each held 4 ns | fmin_ghz, fmax_ghz, overlap_pct, fine_step_min_lsb, fine_step_max_lsb, fine_glitch_lsb_ns |
| startup | supply ramped from 0 V over 20 ns with the ring held, released after the bias has settled, at the lowest (range 0, band 0, fine 0) and highest (range 3, band 31, fine 63) setting, nominal and 20 seeds; a seeded run ends at its fifth rise | failures |
| clocks | ring, lvlup and two obuf with the PHY load at 2.5 and 4.0 GHz, nominal and 20 seeds (each clock's eight PHY inverters as one kit INVx4 and a source that draws seven more times its input current) | duty_error_pct, quadrature_error_ps |
| dividers | the chain from the ring to fbclk in one run, at the ring's highest and then lowest frequency, every modulus after a mid-count change, with fbclk's high time | count_errors, fbclk_duty_error_pct |
| kick | the kick on the ring with its four lvlup at the loop's own codes near 4 GHz, early low, high and low again, nominal and 20 seeds (four at a time, one ngspice process each, from the nominal's operating point as a guess; 3 ps steps, 1.5 ps at ff, edge times from cubics) | step_track_mhz (every run) |
| detector | refrx and bbpd; offset and window by bisection on the input skew, 20 seeds for the offset's spread; each probe restarts from a first cycle run once a session, or runs both cycles in one run where the restart leaves the first cycle's time grid | offset_ps, window_ps, clk_to_early_ps, whole_probe_runs |
| model | the oscillator's fit (ring runs at 13 settings over every range code, DC sweeps of the DACs and kick, the detector's offset), then 36 cold starts through the driver, four at a time, and the start with no reachable band (see Cold start) | lock_time_us, starts_without_lock, cal_fail_us; fit and start figures |
| logic | the logic bench and the reset test in Icarus, with no corners (an RTL simulation) | failures, unknown_outputs |
| loop | the loop's block measurements at 4.0 GHz, then side by side the behavioural loop from ±50 ps and ±one count (7.8 MHz) with the gear request at each of eight cycles, the settling run and the transistor runs (see The loop bench) | lock_error_ps, held_cycles, tie_pp_ps, spur_dbc, power_mw, kick_step_error_pct, model_gear_peak_ps, preset_error_lsb, boundary_lock_error_ps, boundary_held_cycles, boundary_tie_pp_ps; model_*, settle_*, transistor_* |

The measurements follow the architecture's definitions. TIE is each edge's error against an ideal clock of period
Tref/N with only the mean removed. A run counts as settled once the phase error stays within 5 ps, and held cycles
count from the last time it left ±5 ps. Spurs are read from a Hann-windowed FFT of clk0 over a whole number of
carrier periods: the reference spur is the larger line at fref and 2 fref either side of the carrier, and the
largest tone is the largest line from three bins off the carrier to 2 fref either side; the spur figure is the larger
of the two. The settling run's hold of 64 reference cycles resolves tones down to fref/32. The detector's window is the
skew range over which early is not within 10% of a rail at refclk's falling edge, where the logic captures it.

Every loop deck gives each digital net one driver and checks, after the run, that every net the logic drives sits
within 10% of a rail at every reference edge after reset; it stops with the net's name if not.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one analog block a file |
| rtl/ | the logic: register block, sequencer, search, lock detection, drift tracking and the integral path |
| driver/ | the C bring-up driver, its tests against a register model, and the bring-up top with its DPI bus master |
| model/ | the Verilog-A oscillator of the behavioural loop and the fitted ring of the settling run |
| benches/ | the benches, Tcl scripts that write and run ngspice decks |
| tcl/ | packages: bench (ngspice runs), measure (waveform measurements), blocks, loop, loopmodel, settle |
| tests/ | tcltest cases of the measurements; tests/logic the logic bench, its loop model and the reset test; tests/cases holds the tcltests' inputs, tests/faults the planted bugs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
