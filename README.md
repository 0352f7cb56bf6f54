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

RESULTS_TABLE

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and only its verdict counts: a run is
signed off when its last line is SIGNOFF PASS. It also needs ngspice 45 with the ASAP7 BSIM-CMG model under
`$PDK_ROOT`, Verilator, OpenVAF, Yosys and Debian's tcl and tcllib, which `make deps` installs or checks.

| Command | What it does |
|---|---|
| `make loop` | the main job: builds the logic and the model, then runs the transistor loop at 4.0 GHz at the typical corner |
| `make test` | the tests: the measurement package's tcltest cases, then `signoff run` on every configuration in signoff/ |

`make bench BENCH=bands CORNER=ss` runs one bench at one corner while designing.

## Blocks

Each analog block is one hand-written SPICE subcircuit in `cells/`, with the reasons for its sizes beside the
devices. Digital inputs from the logic enter each block through a kit inverter inside it.

BLOCK_TABLE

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

BENCH_TABLE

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
