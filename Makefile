# schooner-clock build

BUILD     := build
LOOP_RTL  := rtl/gear.sv rtl/loop_filter.sv rtl/dsm.sv rtl/lock_detect.sv rtl/loop_core.sv
LOGIC_RTL := rtl/gear.sv rtl/loop_filter.sv rtl/dsm.sv rtl/regs.sv rtl/sequencer.sv rtl/freq_search.sv \
             rtl/lock_detect.sv rtl/drift_track.sv rtl/pll_logic.sv

CONFIG    := signoff/schooner.toml

.PHONY: deps build lint synth-check cosim bringup driver-test osdi test unit signoff loop loop-full loop-settle \
        loop-locked loop-boundary model-long bench clean

build: lint synth-check cosim osdi bringup

deps:
	scripts/setup

# the main job: the loop bench at 4.0 GHz, typical corner (block measurements, the behavioural
# loop, the settling run and the transistor runs)
loop: deps build
	signoff sim $(CONFIG) loop --corner tt

LOOP_CELLS := "refrx", "bias", "band_dac", "fine_dac", "kick", "ring", "lvlup", "div2", "div58", "bbpd", "obuf"

# A configuration with one more bench, for runs outside CI: file name, bench name, script,
# minutes, patience, cells
bench_config = printf 'include = "$(CONFIG)"\nname = "$(1)"\npatience = $(5)\n\n[[bench]]\nname = "$(2)"\ncommand = "tclsh benches/$(3)"\ncell = [$(6)]\nminutes = $(4)\n' > $(BUILD)/$(1).toml
loop_config = $(call bench_config,loop_$(1),$(1),$(2),$(3),$(4),$(LOOP_CELLS))

# The whole transistor loop, settled and held, several hours a corner, so outside CI. Its figures
# are named full_*; record them, failures too: make loop-full CORNER=ss
loop-full: build
	$(call loop_config,full,full.tcl,120,4)
	signoff sim $(BUILD)/loop_full.toml full --corner $(CORNER)

# The whole transistor loop with its lock point halfway between fine BOUNDARY and the code above,
# the gear request on lock detection's settled flag, outside CI: make loop-boundary BOUNDARY=47
BOUNDARY ?= 47
loop-boundary: build
	$(call loop_config,boundary,boundary.tcl,120,4)
	SCHOONER_BOUNDARY=$(BOUNDARY) signoff sim $(BUILD)/loop_boundary.toml boundary --corner $(CORNER) --out $(BUILD)/loop_boundary_$(BOUNDARY)_$(CORNER)

# Either run of the loop bench's two-run form on its own, with the block measurements before it:
# make loop-settle CORNER=ss (fitted ring, every other block on transistors)
loop-settle: build
	$(call loop_config,settle,settle.tcl,90,1)
	signoff sim $(BUILD)/loop_settle.toml settle --corner $(CORNER)

# make loop-locked CORNER=ss (probes of the whole deck, then the placing and judged pairs)
loop-locked: build
	$(call loop_config,locked,locked.tcl,90,1)
	signoff sim $(BUILD)/loop_locked.toml locked --corner $(CORNER)

MODEL_CELLS := "refrx", "bias", "band_dac", "fine_dac", "kick", "ring", "lvlup", "div2", "div58", "bbpd"

# The model bench's three long runs from power-up through the driver (a drift ramp through two
# hops, a new N while locked, a stop in the band search), outside CI: make model-long CORNER=ss
model-long: osdi bringup
	$(call bench_config,model_long,model_long,model_long.tcl,60,1,$(MODEL_CELLS))
	signoff sim $(BUILD)/model_long.toml model_long --corner $(CORNER)

# one bench at one corner: make bench BENCH=bands CORNER=ss
BENCH  ?= bands
CORNER ?= tt
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit: driver-test
	tclsh tests/all.tcl

signoff: build
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'
	signoff run $(CONFIG)

# the tcltests (about 100 s, mostly spectra) run beside the sign-off
test: deps build
	$(MAKE) --no-print-directory -j2 --output-sync=line unit signoff

lint:
	verilator --lint-only -Wall --top-module loop_core $(LOOP_RTL)
	verilator --lint-only -Wall --top-module pll_logic $(LOGIC_RTL)

# Yosys's abc can hang with a long TMPDIR, so it gets /tmp.
synth-check:
	mkdir -p $(BUILD)/synth
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/loop_core.log \
	    -p 'read_slang $(LOOP_RTL) --top loop_core' \
	    -p 'synth -top loop_core' \
	    -p 'check -assert' \
	    -p 'select -assert-none t:$$*latch* t:$$_DLATCH* t:$$_SR*' \
	    -p 'tee -q -o $(BUILD)/synth/loop_core.stat stat'
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/pll_logic.log \
	    -p 'read_slang $(LOGIC_RTL) --top pll_logic' \
	    -p 'synth -top pll_logic' \
	    -p 'check -assert' \
	    -p 'select -assert-none t:$$*latch* t:$$_DLATCH* t:$$_SR*' \
	    -p 'tee -q -o $(BUILD)/synth/pll_logic.stat stat'

cosim: $(BUILD)/cosim/loop_core.so

# vlnggen names its output after a .v source only, so with .sv sources it writes .so and _obj_dir.
$(BUILD)/cosim/loop_core.so: $(LOOP_RTL)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module loop_core $(abspath $(LOOP_RTL)) > vlnggen.log 2>&1
	test -f $(BUILD)/cosim/.so || { cat $(BUILD)/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(BUILD)/cosim/.so $@

BRINGUP_RTL   := driver/bringup.sv $(LOGIC_RTL)
BRINGUP_C     := driver/pll_driver.c driver/bringup_dpi.c
DRIVER_CFLAGS := -std=c99 -pedantic -O2 -Wall -Wextra -Werror

# The bring-up top (simulation only): the logic with the C driver behind a DPI bus master
bringup: $(BUILD)/bringup/bringup.so

# vlnggen compiles the C files only for Verilator's own executable; its library link takes the shim,
# verilated.o, verilated_threads.o and Vlng__ALL.a alone. So the library is linked again here with the
# driver's objects and Verilator's DPI support, and --no-undefined makes a missing DPI function fail now
# rather than when ngspice loads the library.
$(BUILD)/bringup/bringup.so: $(BRINGUP_RTL) $(BRINGUP_C) driver/pll_driver.h
	rm -rf $(BUILD)/bringup
	mkdir -p $(BUILD)/bringup
	cd $(BUILD)/bringup && ngspice vlnggen -- --top-module bringup $(abspath $(BRINGUP_RTL) $(BRINGUP_C)) > vlnggen.log 2>&1
	test -f $(BUILD)/bringup/.so || { cat $(BUILD)/bringup/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	rm $(BUILD)/bringup/.so
	gcc $(DRIVER_CFLAGS) -fpic -c driver/pll_driver.c -o $(BUILD)/bringup/pll_driver.o
	gcc $(DRIVER_CFLAGS) -fpic -c driver/bringup_dpi.c -o $(BUILD)/bringup/bringup_dpi.o
	cd $(BUILD)/bringup && g++ -shared -Wl,--no-undefined _obj_dir/verilator_shim.o _obj_dir/verilated.o \
	    _obj_dir/verilated_threads.o _obj_dir/verilated_dpi.o pll_driver.o bringup_dpi.o _obj_dir/Vlng__ALL.a \
	    -pthread -o bringup.so

# the driver's own logic against a register model in C
driver-test:
	mkdir -p $(BUILD)/driver-test
	gcc $(DRIVER_CFLAGS) -o $(BUILD)/driver-test/test_driver driver/pll_driver.c driver/tests/mock_bus.c \
	    driver/tests/test_driver.c
	$(BUILD)/driver-test/test_driver

osdi: $(BUILD)/osdi/vco.osdi $(BUILD)/osdi/ring.osdi $(BUILD)/osdi/osc.osdi

$(BUILD)/osdi/%.osdi: model/%.va
	mkdir -p $(BUILD)/osdi
	openvaf $< -o $@

clean:
	rm -rf $(BUILD)
