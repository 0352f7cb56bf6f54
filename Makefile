# schooner-clock build

BUILD    := build
LOOP_RTL := rtl/gear.sv rtl/loop_filter.sv rtl/dsm.sv rtl/loop_core.sv

CONFIG   := signoff/schooner.toml

.PHONY: deps build lint synth-check cosim osdi test unit signoff loop loop-full loop-settle loop-locked bench clean

build: lint synth-check cosim osdi

deps:
	scripts/setup

# the main job: block measurements and the behavioural loop at 4.0 GHz, typical corner
loop: deps build
	signoff sim $(CONFIG) loop --corner tt

# The whole transistor loop after the same script, about two hours a corner, so outside CI.
# Its figures are named full_*; record them, failures too: make loop-full CORNER=ss
# The loop bench's time-out suits CI, so this run's configuration multiplies it.
loop-full: build
	printf 'include = "$(CONFIG)"\nname = "loop_full"\npatience = 4\n' > $(BUILD)/loop_full.toml
	LOOP_FULL=1 signoff sim $(BUILD)/loop_full.toml loop --corner $(CORNER)

# The settling run of the two-run form (fitted ring, every other block on transistors), about
# 45 minutes a corner, so outside CI until it is cheaper: make loop-settle CORNER=tt
loop-settle: build
	printf 'include = "$(CONFIG)"\nname = "loop_settle"\n\n[[bench]]\nname = "settle"\ncommand = "tclsh benches/settle.tcl"\ncell = ["refrx", "bias", "band_dac", "fine_dac", "kick", "ring", "lvlup", "div2", "div58", "bbpd", "obuf"]\nminutes = 90\n' > $(BUILD)/loop_settle.toml
	signoff sim $(BUILD)/loop_settle.toml settle --corner $(CORNER)

# The transistor run of the two-run form: probes of the whole deck at the settled codes, then
# ten reference cycles started in lock, about half an hour of CPU at tt: make loop-locked CORNER=tt
loop-locked: build
	printf 'include = "$(CONFIG)"\nname = "loop_locked"\n\n[[bench]]\nname = "locked"\ncommand = "tclsh benches/locked.tcl"\ncell = ["refrx", "bias", "band_dac", "fine_dac", "kick", "ring", "lvlup", "div2", "div58", "bbpd", "obuf"]\nminutes = 180\n' > $(BUILD)/loop_locked.toml
	signoff sim $(BUILD)/loop_locked.toml locked --corner $(CORNER)

# one bench at one corner: make bench BENCH=bands CORNER=ss
BENCH  ?= bands
CORNER ?= tt
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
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

# Yosys's abc can hang with a long TMPDIR, so it gets /tmp.
synth-check:
	mkdir -p $(BUILD)/synth
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/loop_core.log \
	    -p 'read_slang $(LOOP_RTL) --top loop_core' \
	    -p 'synth -top loop_core' \
	    -p 'check -assert' \
	    -p 'select -assert-none t:$$*latch* t:$$_DLATCH* t:$$_SR*' \
	    -p 'tee -q -o $(BUILD)/synth/loop_core.stat stat'

cosim: $(BUILD)/cosim/loop_core.so

# vlnggen names its output after a .v source only, so with .sv sources it writes .so and _obj_dir.
$(BUILD)/cosim/loop_core.so: $(LOOP_RTL)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module loop_core $(abspath $(LOOP_RTL)) > vlnggen.log 2>&1
	test -f $(BUILD)/cosim/.so || { cat $(BUILD)/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(BUILD)/cosim/.so $@

osdi: $(BUILD)/osdi/vco.osdi $(BUILD)/osdi/ring.osdi

$(BUILD)/osdi/vco.osdi: model/vco.va
	mkdir -p $(BUILD)/osdi
	openvaf $< -o $@

$(BUILD)/osdi/ring.osdi: model/ring.va
	mkdir -p $(BUILD)/osdi
	openvaf $< -o $@

clean:
	rm -rf $(BUILD)
