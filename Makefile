# Biessa build and test

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := build/netlists

# leaf schematics, and the cells that signoff lists
CORE_LEAVES := cb_input gain_stage
CELLS := biessa_core out_driver bias_net

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv netlists sim test clean

.SECONDARY:

all: netlists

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

netlists: $(CELLS:%=$(NETLISTS)/cells/%.spice) build/benches/vce.spice

# the vce testbench probes every npn13G2 that the cells hold
build/benches/vce.spice: benches/vce.spice spice/biessa.spice $(CELLS:%=$(NETLISTS)/cells/%.spice) measure/vce_deck.py | venv
	$(VPY) measure/vce_deck.py -o $@ benches/vce.spice spice/biessa.spice $(CELLS:%=$(NETLISTS)/cells/%.spice)

sim: venv netlists
	$(VPY) measure/datasheet.py signoff/biessa.toml doc/plots

test: venv netlists
	$(VPY) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
