# Biessa build and test

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := build/netlists
EXTRACTED := build/extracted

# leaf schematics, and the cells that signoff lists
CORE_LEAVES := cb_input gain_stage
CELLS := biessa_core out_driver bias_net diff_driver la_stage offset_loop

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv netlists layout decks model layout-plot sim test crossings stability records clean

.SECONDARY:

all: netlists layout decks model

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# xschem needs its own folder under HOME, and one undo buffer in memory when
# several netlists are written at once
$(NETLISTS)/%.spice: xschem/%.sch
	@mkdir -p $(NETLISTS) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o $(abspath $(NETLISTS)) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; exit 1; }

# biessa_core's cell file holds both leaves and the core itself
$(NETLISTS)/cells/biessa_core.spice: $(CORE_LEAVES:%=$(NETLISTS)/%.spice) spice/biessa_core.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

$(NETLISTS)/cells/%.spice: $(NETLISTS)/%.spice
	@mkdir -p $(dir $@)
	cp $< $@

netlists: $(CELLS:%=$(NETLISTS)/cells/%.spice)

# The Vce decks probe every npn13G2 by its net names in the netlist that the rows
# simulate, which for every cell is its extraction (x1/n becomes x1_n).
DECK_CELLS := $(EXTRACTED)/biessa_core.spice $(EXTRACTED)/out_driver.spice $(EXTRACTED)/bias_net.spice
DECKS := build/benches/vce.spice build/benches/levels.spice build/benches/startup_vce.spice \
  build/benches/core_tian.spice build/benches/bias_net_tian.spice build/benches/diff_vce.spice \
  build/benches/vce_ramp.spice build/benches/diff_vce_ramp.spice

decks: $(DECKS)

# the vce testbench probes every npn13G2 that the cells hold
build/benches/vce.spice: benches/vce.spice spice/biessa.spice $(DECK_CELLS) measure/vce_deck.py | venv
	$(VPY) measure/vce_deck.py -o $@ benches/vce.spice spice/biessa.spice $(DECK_CELLS)

# biessa_diff's vce testbench, from the same template with its own chain
DIFF_DECK_CELLS := $(EXTRACTED)/biessa_core.spice $(EXTRACTED)/bias_net.spice \
  $(NETLISTS)/cells/diff_driver.spice $(NETLISTS)/cells/la_stage.spice $(NETLISTS)/cells/offset_loop.spice
build/benches/diff_vce.spice: benches/vce.spice spice/biessa_diff.spice $(DIFF_DECK_CELLS) measure/vce_deck.py | venv
	$(VPY) measure/vce_deck.py -o $@ --subckt biessa_diff --chain benches/diff_chain.spice \
	  benches/vce.spice spice/biessa_diff.spice $(DIFF_DECK_CELLS)

# the supply-ramp sweep, for biessa and biessa_diff alike
build/benches/vce_ramp.spice: benches/vce_ramp.spice spice/biessa.spice $(DECK_CELLS) measure/vce_deck.py | venv
	$(VPY) measure/vce_deck.py -o $@ benches/vce_ramp.spice spice/biessa.spice $(DECK_CELLS)

build/benches/diff_vce_ramp.spice: benches/vce_ramp.spice spice/biessa_diff.spice $(DIFF_DECK_CELLS) measure/vce_deck.py | venv
	$(VPY) measure/vce_deck.py -o $@ --subckt biessa_diff --chain benches/diff_chain.spice \
	  benches/vce_ramp.spice spice/biessa_diff.spice $(DIFF_DECK_CELLS)

build/benches/startup_vce.spice: benches/startup_vce.spice spice/biessa.spice $(DECK_CELLS) measure/vce_deck.py | venv
	$(VPY) measure/vce_deck.py -o $@ benches/startup_vce.spice spice/biessa.spice $(DECK_CELLS)

# and the levels testbench prints the Vce of each of them
build/benches/levels.spice: benches/levels.spice spice/biessa.spice $(DECK_CELLS) measure/levels_deck.py measure/vce_deck.py | venv
	$(VPY) measure/levels_deck.py -o $@ benches/levels.spice spice/biessa.spice $(DECK_CELLS)

# the Verilog-A model, compiled for ngspice
build/model/biessa.osdi: model/biessa.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

model: build/model/biessa.osdi

# The drawn cells: the kit's PCells into a device GDS for each, then Magic
# places and wires them
LAYOUT := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The kit's PCell library writes a preprocessed module into the temporary folder
# under a fixed name and deletes it once loaded, so two runs that share the folder
# (signoff builds its faults side by side) can lose it. Each run gets its own.
define device_gds
@mkdir -p $(basename $@).tmp
TMPDIR=$(abspath $(basename $@).tmp) DEVICES_CELL=$(1) DEVICES_GDS=$@ klayout -b -r layout/devices.py \
  > $(basename $@).log 2>&1 || { cat $(basename $@).log; exit 1; }
endef

$(LAYOUT)/devices.gds: layout/devices.py
	$(call device_gds,biessa_core)

$(LAYOUT)/out_driver_devices.gds: layout/devices.py
	$(call device_gds,out_driver)

$(LAYOUT)/bias_net_devices.gds: layout/devices.py
	$(call device_gds,bias_net)

$(LAYOUT)/biessa_core.gds: layout/biessa_core.tcl $(LAYOUT)/devices.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/biessa_core.tcl > $(LAYOUT)/biessa_core.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(LAYOUT)/biessa_core.log; echo "Magic wrote no $@"; exit 1; }

$(LAYOUT)/out_driver.gds: layout/out_driver.tcl $(LAYOUT)/out_driver_devices.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/out_driver.tcl > $(LAYOUT)/out_driver.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(LAYOUT)/out_driver.log; echo "Magic wrote no $@"; exit 1; }

$(LAYOUT)/bias_net.gds: layout/bias_net.tcl $(LAYOUT)/bias_net_devices.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias_net.tcl > $(LAYOUT)/bias_net.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(LAYOUT)/bias_net.log; echo "Magic wrote no $@"; exit 1; }

layout: $(LAYOUT)/biessa_core.gds $(LAYOUT)/out_driver.gds $(LAYOUT)/bias_net.gds

$(EXTRACTED)/biessa_core.spice: $(LAYOUT)/biessa_core.gds $(NETLISTS)/cells/biessa_core.spice signoff/biessa.toml
	signoff extract signoff/biessa.toml biessa_core

$(EXTRACTED)/out_driver.spice: $(LAYOUT)/out_driver.gds $(NETLISTS)/cells/out_driver.spice signoff/biessa.toml
	signoff extract signoff/biessa.toml out_driver

$(EXTRACTED)/bias_net.spice: $(LAYOUT)/bias_net.gds $(NETLISTS)/cells/bias_net.spice signoff/biessa.toml
	signoff extract signoff/biessa.toml bias_net

# the pictures in doc/plots, written on request only
layout-plot: $(LAYOUT)/biessa_core.gds $(LAYOUT)/out_driver.gds $(LAYOUT)/bias_net.gds
	klayout -b -r layout/plot.py -rd cell=biessa_core
	klayout -b -r layout/plot.py -rd cell=out_driver -rd height=600
	klayout -b -r layout/plot.py -rd cell=bias_net -rd height=690

# Datasheet runs at the typical corner, one signoff folder for each, then the
# sign-off run for the tables over corners and the model, the stability and
# record runs, and last doc/datasheet.md and its plots. signoff sim exits 1
# while a row such as gd_var misses, or the power row that holds at tt alone at
# another corner, so the ac and supply runs go on regardless, and datasheet.py
# refuses a run without figures.
SHEET := build/signoff/datasheet
BONDWIRES := 0.6 0.8 1.0
# what moves the bandwidth, one condition at a time from tt at 0.8 nH: name:corner:vdd:temp
SPREAD := ss-models:ss_cold:2.5:27 ff-models:ff_cold:2.5:27 2.25V:tt:2.25:27 2.75V:tt:2.75:27 T=-40C:tt:2.5:-40 T=125C:tt:2.5:125
TAIL_CORNERS := tt ss_hot ss_cold ff_cold
SUPPLY_CORNERS := tt ss_hot ss_cold ff_cold hbt_slow_hot
# name:vdd:temp
CONDITIONS := cold-low:2.25:-40 tt:2.5:27 hot-high:2.75:125 low-hot:2.25:125 high-cold:2.75:-40

sim: venv netlists layout decks model
	@for wire in $(BONDWIRES); do \
	  signoff sim signoff/biessa.toml ac --corner tt --at lbond=$${wire}e-9 --out $(SHEET)/ac_$$wire \
	    || echo "== ac at $$wire nH: signoff sim exited $$?"; \
	done
	@for condition in $(SPREAD); do \
	  set -- $$(echo $$condition | tr : ' '); \
	  signoff sim signoff/biessa.toml ac --corner $$2 --at vdd=$$3 --at temp=$$4 --at lbond=0.8e-9 --out $(SHEET)/spread_$$1 \
	    || echo "== ac at $$1: signoff sim exited $$?"; \
	done
	@for corner in $(TAIL_CORNERS); do \
	  signoff sim signoff/biessa.toml thermal_tail --corner $$corner --out $(SHEET)/tail_$$corner || exit 1; \
	done
	@for corner in $(SUPPLY_CORNERS); do \
	  signoff sim signoff/biessa.toml psrr startup --corner $$corner --out $(SHEET)/supply_$$corner \
	    || echo "== psrr and startup at $$corner: signoff sim exited $$?"; \
	done
	signoff sim signoff/biessa.toml eye --corner tt --out $(SHEET)/tt
	@# Magic's extraction keeps no block names on the core's passives, so the
	@# split by block is taken on the schematic.
	signoff sim signoff/biessa.toml noise_split --corner tt --schematic --out $(SHEET)/noise
	@for condition in $(CONDITIONS); do \
	  set -- $$(echo $$condition | tr : ' '); \
	  signoff sim signoff/biessa.toml levels --corner tt --at vdd=$$2 --at temp=$$3 --out $(SHEET)/levels_$$1 || exit 1; \
	done
	signoff run signoff/biessa.toml > $(SHEET)/signoff.log 2>&1 || echo "== signoff run exited $$? (see $(SHEET)/signoff.log)"
	$(MAKE) --no-print-directory stability records
	$(VPY) measure/datasheet.py --doc doc --signoff build/signoff/biessa --stability $(STABILITY) --records $(RECORDS) \
	  $(foreach wire,$(BONDWIRES),--ac "$(wire) nH" $(SHEET)/ac_$(wire)) \
	  --spread tt $(SHEET)/ac_0.8 \
	  $(foreach condition,$(SPREAD),--spread $(word 1,$(subst :, ,$(condition))) $(SHEET)/spread_$(word 1,$(subst :, ,$(condition)))) \
	  --spread 0.6nH $(SHEET)/ac_0.6 --spread 1.0nH $(SHEET)/ac_1.0 \
	  $(foreach corner,$(TAIL_CORNERS),--tail $(corner) $(SHEET)/tail_$(corner)) \
	  $(foreach corner,$(SUPPLY_CORNERS),--psrr $(corner) $(SHEET)/supply_$(corner)) \
	  --eye $(SHEET)/tt --noise $(SHEET)/noise \
	  $(foreach condition,$(CONDITIONS),--levels $(word 1,$(subst :, ,$(condition))) $(SHEET)/levels_$(word 1,$(subst :, ,$(condition))))

# The configurations run side by side, each into its own log, which is printed
# whole once all have ended, so that the short ones fill the long ones' tails.
TEST_LOGS := build/test
test: venv netlists layout decks model
	$(VPY) -m pytest -q tests
	@rm -rf $(TEST_LOGS) && mkdir -p $(TEST_LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > $(TEST_LOGS)/$$name.log 2>&1; echo $$? > $(TEST_LOGS)/$$name.rc; } & \
	done; wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat $(TEST_LOGS)/$$name.log; \
	  test "$$(cat $(TEST_LOGS)/$$name.rc 2>/dev/null)" = 0 || { echo "== signoff run $$config failed"; failed=1; }; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$failed

# Crossing runs, outside make test and CI. Each run leaves its command in NAME.cmd
# and signoff's output in NAME.log beside its folder. signoff sim exits 1 when a
# row misses, so the exit code goes into the log and crossings.py judges the runs.
CROSSINGS := build/crossings
, := ,
CROSSINGS_CONFIG := signoff/crossings/biessa_crossings.toml
# case:corner
CROSSING_CORNERS := slow-cold:ss_cold fast-hot-low:ff_hot_low \
  hbt-slow:hbt_slow_hot hbt-slow:hbt_slow_cold hbt-fast:hbt_fast_hot hbt-fast:hbt_fast_cold
RAMP_CORNERS := ss_cold ff_cold
CROSSING_JOBS ?= 3

# The IN pad alone, as drawn and with a 60 um opening, extracted by Magic. The ac
# and noise benches take the difference as cpad_extra on IN.
PAD := $(CROSSINGS)/pad
PAD_CORNERS := tt ss_hot hbt_slow_hot

crossing_case = $(word 1,$(subst :, ,$(1)))
crossing_corner = $(word 2,$(subst :, ,$(1)))
CROSSING_RUNS := $(foreach pair,$(CROSSING_CORNERS),\
    --run $(call crossing_case,$(pair)) $(CROSSINGS)/response_$(call crossing_corner,$(pair)) \
    --run $(call crossing_case,$(pair)) $(CROSSINGS)/startup_$(call crossing_corner,$(pair))) \
  $(foreach corner,$(RAMP_CORNERS),--run slow-ramp $(CROSSINGS)/ramp_$(corner)) \
  $(foreach corner,$(PAD_CORNERS),--run standard-pad $(CROSSINGS)/pad_$(corner))

# overload bursts in A pp, at each corner's own supply and at 2.75 V
OVERLOAD_CORNERS := tt ss_hot ss_cold ff_cold
OVERLOAD_BURSTS := 400e-6$(,)600e-6$(,)1000e-6
OVERLOAD_RUNS := $(foreach corner,$(OVERLOAD_CORNERS),$(CROSSINGS)/overload_$(corner)) \
  $(foreach corner,$(filter-out ff_cold,$(OVERLOAD_CORNERS)),$(CROSSINGS)/overload_high_supply_$(corner))

define crossing_run
@mkdir -p $(CROSSINGS)
@echo '$(1) -j 1 --out $(basename $@)' > $(basename $@).cmd
@echo "== $(notdir $(basename $@))"
@$(1) -j 1 --out $(basename $@) > $@ 2>&1; echo "signoff sim exited $$?" >> $@
endef

$(CROSSINGS)/response_%.log:
	$(call crossing_run,signoff sim $(CROSSINGS_CONFIG) ac step --corner $* --at lbond=0.6e-9$(,)1.0e-9)

$(CROSSINGS)/startup_%.log:
	$(call crossing_run,signoff sim $(CROSSINGS_CONFIG) startup --corner $*)

$(CROSSINGS)/ramp_%.log:
	$(call crossing_run,signoff sim $(CROSSINGS_CONFIG) startup_vce --corner $* --at ramp=10e-6)

$(CROSSINGS)/pad_%.log:
	$(call crossing_run,signoff sim $(CROSSINGS_CONFIG) ac noise --corner $* --at lbond=0.6e-9$(,)1.0e-9 --at cpad_extra=0$(,)$(CPAD_EXTRA))

$(CROSSINGS)/overload_%.log:
	$(call crossing_run,signoff sim $(CROSSINGS_CONFIG) overload --corner $* --at burst=$(OVERLOAD_BURSTS))

$(CROSSINGS)/overload_high_supply_%.log:
	$(call crossing_run,signoff sim $(CROSSINGS_CONFIG) overload --corner $* --at vdd=2.75 --at burst=$(OVERLOAD_BURSTS))

$(PAD)/capacitance.txt: layout/pad60.tcl layout/biessa_core.tcl measure/pad.py | venv
	@mkdir -p $(PAD)
	PAD_DIR=$(PAD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/pad60.tcl > $(PAD)/magic.log 2>&1 < /dev/null
	@test -s $(PAD)/pad60.spice || { tail -20 $(PAD)/magic.log; echo "Magic wrote no $(PAD)/pad60.spice"; exit 1; }
	$(VPY) measure/pad.py $(PAD)/pad_drawn.spice $(PAD)/pad60.spice > $@.tmp
	mv $@.tmp $@

# the overload bench probes every npn13G2 as the vce testbench does
build/benches/overload.spice: benches/overload.spice spice/biessa.spice $(DECK_CELLS) measure/vce_deck.py | venv
	$(VPY) measure/vce_deck.py -o $@ benches/overload.spice spice/biessa.spice $(DECK_CELLS)

crossings: venv netlists decks build/benches/overload.spice
	rm -rf $(CROSSINGS)
	$(MAKE) --no-print-directory $(PAD)/capacitance.txt
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) CPAD_EXTRA=$$(sed -n 's/^extra_ff = //p' $(PAD)/capacitance.txt)e-15 \
	  $(addsuffix .log,$(filter $(CROSSINGS)/%,$(CROSSING_RUNS)) $(OVERLOAD_RUNS))
	$(VPY) measure/crossings.py --config $(CROSSINGS_CONFIG) --doc doc/crossings.rst $(CROSSING_RUNS) \
	  --pad-capacitance $(PAD)/capacitance.txt \
	  --overload-deck build/benches/overload.spice $(foreach run,$(OVERLOAD_RUNS),--overload $(run))

# Stability runs, outside make test and CI: the two loops opened by a Tian probe
# and the bias followers' load steps, on the schematic at every corner. Each run
# leaves its command in NAME.cmd beside its folder.
STABILITY := build/stability
STABILITY_CORNERS := tt ss_hot ss_cold ff_cold hbt_slow_hot
STABILITY_BENCHES := loop_gain loop_bias follower_step

# the gain stage opened between the follower's emitter F and Rf, Cf, beside cb_input
build/benches/core_tian.spice: $(NETLISTS)/cb_input.spice $(NETLISTS)/gain_stage.spice
	@mkdir -p $(dir $@)
	{ cat $(NETLISTS)/cb_input.spice; \
	  sed -e '/^\.subckt gain_stage /{s/^\.subckt gain_stage /.subckt gain_stage_tian /;s/$$/ F FB/}' \
	      -e 's/^\(XRf\|XCf\) F IN /\1 FB IN /' $(NETLISTS)/gain_stage.spice; } > $@.tmp
	@test $$(grep -c -e '^\.subckt gain_stage_tian ' -e '^XRf FB IN ' -e '^XCf FB IN ' $@.tmp) = 3 \
	  || { echo "gain_stage's F, Rf or Cf moved, so the probe can't be placed"; rm $@.tmp; exit 1; }
	mv $@.tmp $@

# the bias network opened between C2 and the base of the shunt Qr3
build/benches/bias_net_tian.spice: $(NETLISTS)/bias_net.spice
	@mkdir -p $(dir $@)
	sed -e '/^\.subckt bias_net /{s/^\.subckt bias_net /.subckt bias_net_tian /;s/$$/ C2 C2B/}' \
	    -e 's/^XQr3 IREF C2 GND GND /XQr3 IREF C2B GND GND /' $< > $@.tmp
	@test $$(grep -c -e '^\.subckt bias_net_tian ' -e '^XQr3 IREF C2B GND GND ' $@.tmp) = 2 \
	  || { echo "bias_net's Qr3 moved, so the probe can't be placed"; rm $@.tmp; exit 1; }
	mv $@.tmp $@

stability: venv netlists build/benches/core_tian.spice build/benches/bias_net_tian.spice
	rm -rf $(STABILITY)
	@mkdir -p $(STABILITY)
	@for bench in $(STABILITY_BENCHES); do \
	  for corner in $(STABILITY_CORNERS); do \
	    command="signoff sim signoff/biessa.toml $$bench --corner $$corner --schematic --out $(STABILITY)/$${bench}_$$corner"; \
	    echo "$$command" > $(STABILITY)/$${bench}_$$corner.cmd; \
	    echo "== $$command"; \
	    $$command || exit 1; \
	  done; \
	done
	$(VPY) measure/stability.py --doc doc/stability.md \
	  $(foreach bench,$(STABILITY_BENCHES),$(foreach corner,$(STABILITY_CORNERS),--$(bench) $(corner) $(STABILITY)/$(bench)_$(corner)))

# Eye records of the Verilog-A model, outside make test and CI: the model is fitted
# and plays a 1023-bit PRBS at every corner. A corner that fails is still written
# into the page with its reason, and records.py then exits 1.
RECORDS := build/records
RECORDS_CORNERS := tt ss_hot ss_cold ff_cold hbt_slow_hot

records: venv netlists layout model
	rm -rf $(RECORDS)
	@mkdir -p $(RECORDS)
	@for corner in $(RECORDS_CORNERS); do \
	  command="signoff sim signoff/biessa.toml records --corner $$corner --out $(RECORDS)/$$corner"; \
	  echo "$$command" > $(RECORDS)/$$corner.cmd; \
	  echo "== $$command"; \
	  $$command > $(RECORDS)/$$corner.log 2>&1; echo "signoff sim exited $$?" >> $(RECORDS)/$$corner.log; \
	  tail -1 $(RECORDS)/$$corner.log; \
	done
	$(VPY) measure/records.py --doc doc $(foreach corner,$(RECORDS_CORNERS),--run $(corner) $(RECORDS)/$(corner))

clean:
	rm -rf build
