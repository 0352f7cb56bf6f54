# schooner-clock

schooner-clock is a 2.5 to 4.0 GHz clock PLL for the DRAM PHY of a memory controller, designed at transistor level on
the ASAP7 predictive FinFET models at 0.7 V ±5% and −40 to 125 °C. A 250 MHz reference is multiplied by an even N
of 10 to 16, and the PLL drives a 0° and a 90° clock to the PHY's clock-tree roots.

The loop is a hybrid bang-bang PLL. A sense-amplifier flip-flop samples the feedback clock on each reference edge.
Its early/late decision steers a small current into the ring's supply node for the whole reference period (the
proportional path) and steps a digital accumulator (the integral path), whose fraction a first-order delta-sigma
modulator dithers onto the ring's 6-bit fine DAC. A range code on the bias and a 5-bit band DAC place the ring near
the target.

```
 ref_in ─50Ω─► refrx ──refclk──────────────┬─────────────────────────────► logic clock (250 MHz)
                                            ▼
                        fbclk ───────────► bbpd ──early──┬──► kick ──±Ip──┐
                          ▲                              └──► loop_filter, dsm ──► fine[5:0]
                          │                                                │   band[4:0], range[1:0]
                        div58 ◄── div2 ◄── lvlup ◄─ ring ◄── vring ◄── band_dac + fine_dac + kick
                        (N/2 = 5..8)                 │ ph0..ph7 (0 to vring)
                                    bias (range) ────┘        └──► lvlup ─► obuf ──► clk0, clk90
```

## Results

Figures below come from the schematic netlists (no block is drawn), in the benches named, run through
`signoff run` at each corner on this revision of the cells. The loop's transistor run had not finished at any
corner when these were taken, so its rows are listed as open in signoff/pending, and the table says so.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lowest frequency, band 0, fine 0 | ≤ 2.5 GHz | 1.883 | 2.236 | 1.859 | bands, schematic |
| highest frequency, band 31, fine 63 | ≥ 4.0 GHz | 4.601 | 4.413 | 4.966 | bands, schematic |
| least band overlap | ≥ 20 % | 68.2 | 37.6 | 74.5 | bands, schematic |
| range code picked | | ×1.0 | ×1.35 | ×1.0 | bands, schematic |
| smallest fine step, 20 seeds | ≥ 0.25 LSB | 0.355 | 0.459 | 0.205 (missed) | bands, schematic |
| largest fine step, 20 seeds | ≤ 2 LSB | 1.58 | 1.43 | 1.72 | bands, schematic |
| tracking kick step | 0.1 to 0.4 MHz | 0.206 | 0.221 | 0.199 | kick, schematic |
| kick mean shift at the gear change | ≤ 0.05 MHz | 0.0005 | 0.0002 | 0.0005 | kick, schematic |
| ring gain near 4 GHz | | 7.84 MHz/µA | 4.39 MHz/µA | 10.67 MHz/µA | kick, schematic |
| detector offset | ≤ 1 ps | 0.051 | 0.012 | 0.096 | detector, schematic |
| detector window | ≤ 1 ps | 0.0085 | 0.0087 | 0.0089 | detector, schematic |
| detector offset sigma, 20 seeds | | 0.48 ps | 0.71 ps | 0.33 ps | detector, schematic |
| duty cycle, 2.5 and 4.0 GHz, 20 seeds | 50 ± 2 % | open | open | open | clocks: the mismatch runs stop on an operating point |
| 0°-to-90° spacing error, 20 seeds | ≤ 3 ps | open | open | open | clocks: as above |
| feedback count errors | 0 | open | open | open | dividers: the bench stops (see signoff/pending) |
| lock error, last 32 cycles | ≤ 20 ps | open | open | open | loop: the transistor run had not finished; ff has no operating point |
| TIE, power, spur | 10 ps, 12 mW, −30 dBc | open | open | open | loop: as above |

The behavioural loop on each corner's measured gains (loop bench, model) holds the phase within 4.7 ps at tt and
0.75 ps at ss over its last 32 cycles, with the gear change that the bench chooses.

The whole transistor deck holds 666 FinFETs, about 38% of them in kit cells (the PHY load, the counter and the
logic interfaces). ngspice took 21 ms a time point on it (169 s of analysis for 8,065 points of a 10 ns open-loop
run at tt, KLU, one thread, with other runs sharing the machine), with 3.7 Newton iterations a point. The lock run
of about 50 reference cycles at 1.25 ps steps is some 170,000 points, near an hour of CPU a corner.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and only its verdict counts: a run is
signed off when its last line is SIGNOFF PASS. It also needs ngspice 45 with the ASAP7 BSIM-CMG model under
`$PDK_ROOT`, Verilator, OpenVAF, Yosys and Debian's tcl and tcllib, which `make deps` installs or checks.

| Command | What it does |
|---|---|
| `make loop` | the main job: builds the logic and the model, then runs the transistor loop at 4.0 GHz at the typical corner |
| `make test` | the tests: the measurement package's tcltest cases, then `signoff run` on every configuration in signoff/ |

`make bench BENCH=bands CORNER=ss` runs one bench at one corner while designing.

CI runs `.ci/run`, which calls `make deps` and `make test`. Its time has not been measured on a finished run yet.
The loop bench dominates it, at near an hour of CPU a corner with the three corners in parallel, so it stands above
the 60-minute aim.

## Blocks

Each analog block is one hand-written SPICE subcircuit in `cells/`, with the reasons for its sizes beside the
devices. Digital inputs from the logic enter each block through a kit inverter inside it.

| Block | Ports | Function |
|---|---|---|
| refrx | ref_pad refclk vdd vss | two inverters, sharp refclk edges from the 50 Ω reference |
| bias | range1 range0 pbias nbias vdd vss | beta-multiplier with start-up; the range code scales every DAC reference |
| ring | vring ph0…ph7 vss | four pseudo-differential current-starved stages, eight phases, swing 0 to vring |
| band_dac | band4…band0 pbias vring vdd vss | binary PMOS current DAC with a base current |
| fine_dac | fine5…fine0 pbias vring vdd vss | segmented current DAC, three thermometer and three binary bits |
| kick | early acq trim1 trim0 pbias nbias vring vdd vss | sources +Ip or sinks −Ip, steered, ×10 in acquisition, 2-bit trim |
| lvlup | inp inn outp outn vdd vss | differential restorer from 0-to-vring to full swing, one on each phase pair |
| div2 | clk d2 vdd vss | TSPC divide-by-2 |
| div58 | clk mod1 mod0 fbclk vdd vss | /5 to /8 counter of kit cells, modulus read at its terminal count |
| bbpd | refclk fbclk early vdd vss | sense-amplifier flip-flop and NAND latch; early = 1 when fbclk leads |
| obuf | inp inn clk vdd vss | cross-coupled inverter chains driving eight kit INVx4 inputs and 10 fF |

The ring's supply is the current that band_dac, fine_dac and kick push into vring, so the frequency follows that
current. Four lvlup instances keep the ring's phases equally loaded: ph0/ph4 feed clk0, ph2/ph6 feed clk90, ph1/ph5
feed div2, and ph3/ph7 feed a dummy.

## Logic

The integral path is synthesisable SystemVerilog in `rtl/`. It runs on refclk inside ngspice through d_cosim and
Verilator, with one input and one output vector. early is captured on the falling edge of refclk, because the
detector resolves 30 to 60 ps after the rising edge.

| Module | Function |
|---|---|
| loop_filter | accumulator of 6 integer and 10 fraction bits, gains by shift in two gears, integer clamped to 0…62 |
| dsm | first-order delta-sigma from the fraction to fine[5:0] |
| loop_core | d_cosim top: vectors in and out, early captured on refclk's falling edge |

## Benches

Every bench is a command bench: a Tcl script that writes plain ngspice decks around the corner's header and the
bench's cells, runs them, reads the waveforms through the measurement package, and prints its figures. A bench
stops with an error when ngspice reports an error, aborts, or prints a failed measure.

| Bench | What it runs | Figures |
|---|---|---|
| bands | bias, DACs, ring, lvlup and div2 over every band at fine 0 and 63; the fine DAC at every code with 20 mismatch seeds | fmin_ghz, fmax_ghz, overlap_pct, fine_step_min_lsb, fine_step_max_lsb |
| clocks | ring, lvlup and two obuf with the PHY load at 2.5 and 4.0 GHz, nominal and 20 seeds | duty_error_pct, quadrature_error_ps |
| dividers | the chain from the ring to fbclk at the ring's lowest and highest frequency, every modulus | count_errors |
| kick | the kick on the ring near 4 GHz, both gears, early held and toggling | step_track_mhz, step_acq_mhz, gear_shift_mhz |
| detector | refrx and bbpd with a swept fbclk delay | offset_ps, window_ps, clk_to_early_ps |
| loop | block runs, the behavioural loop, then the whole transistor loop at 4.0 GHz | lock_error_ps, tie_pp_ps, spur_dbc, power_mw, kick_step_error_pct |

The loop bench tunes the ring from block runs, probes the whole deck open loop to correct the fine preset, runs the
behavioural loop on the measured gains to find when acquisition has settled, and then runs the transistor loop: trap
at 1.25 ps (200 steps a 4 GHz cycle), acquisition gear from a 20 ps phase error, the gear change, and 32 held
reference cycles. The transistor run starts from the operating point of the loop without its counter (see
doc/design_notes.md).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one analog block a file |
| rtl/ | the integral path |
| model/ | the Verilog-A oscillator of the behavioural loop |
| benches/ | the benches, Tcl scripts that write and run ngspice decks |
| tcl/ | packages: bench (ngspice runs), measure (waveform measurements), blocks, loop, loopmodel |
| tests/ | tcltest cases of the measurements; tests/cases holds their inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
