# HOLSA build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
WITH_VENV := PATH=$(abspath $(VENV))/bin:$$PATH
CELLS := holsa_ta holsa_sc_core holsa_sf_buffer holsa_bias holsa_lo_buffer holsa_lo_quad
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIG := signoff/holsa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= conversion
CORNER ?= tt

.PHONY: all netlists logic layout extracted layout_png venv sim signoff crossings compression records iq_records flow test clean

all: netlists logic layout extracted

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subckt for $*"; exit 1; }

logic: $(BUILD)/logic/holsa_phase_gen.spice $(BUILD)/logic/holsa_phase_gen_iq.spice

$(BUILD)/logic/holsa_phase_gen.json: rtl/holsa_phase_gen.sv synth/holsa_phase_gen.ys
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/yosys.log -s synth/holsa_phase_gen.ys

# the I/Q generator takes its gate and driver modules from the single path's source
$(BUILD)/logic/holsa_phase_gen_iq.json: rtl/holsa_phase_gen.sv rtl/holsa_phase_gen_iq.sv synth/holsa_phase_gen_iq.ys
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/yosys_iq.log -s synth/holsa_phase_gen_iq.ys

$(BUILD)/logic/%.spice: $(BUILD)/logic/%.json scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $@

# drawn blocks, one Magic script each with the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	LAYOUT_OUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/$*.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@, see $(@D)/$*.log"; exit 1; }

# Magic's extraction of the drawn amplifier and followers, each transistor's fingers merged
# Magic gives every finger a device of its own, which more than doubled the CPU time of a
# whole-macro transient. Each group of parallel fingers becomes one device, in the
# schematic's units and fingers where they agree, and its mismatch draw scales with its
# whole area, as the fingers' independent draws do together.
MERGED := holsa_ta holsa_sf_buffer
extracted: $(MERGED:%=$(BUILD)/extracted/%_merged.spice)

$(BUILD)/extracted/%_merged.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice scripts/merge_fingers.py
	@mkdir -p $(BUILD)/extract
	signoff extract -D merged= --out $(BUILD)/extract/$* signoff/$*.toml $* > $(BUILD)/extract/$*.log 2>&1 \
	  || { cat $(BUILD)/extract/$*.log; exit 1; }
	python3 scripts/merge_fingers.py $(BUILD)/extracted/$*.spice $(BUILD)/xschem/$*.spice $@

# small pictures of them for the documents, rendered by KLayout in batch mode
layout_png: $(LAYOUTS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: $(BUILD)/layout/%.gds scripts/render_layout.py
	klayout -zz -r scripts/render_layout.py -rd gds=$< -rd png=$@

# Python for the post scripts and tests
venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

# run one bench at one corner by hand
sim: all venv
	$(WITH_VENV) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: all venv
	for config in $(CONFIGS); do $(WITH_VENV) signoff run $$config || exit 1; done

# each block's shortest bench and the macro at the corner crossings, outside CI
crossings: all venv
	$(WITH_VENV) python3 scripts/run_crossings.py --tt

# the phase generator through the stock flow, with its routing and slack figures
flow: logic
	python3 benches/flow.py

# conversion gain against input amplitude at tt and the input 1 dB compression point, outside CI
compression: all venv
	$(WITH_VENV) python3 scripts/run_compression.py

# the model's transfer function and gain against CR, with transistor points, outside CI
records: all venv
	$(WITH_VENV) python3 scripts/model_records.py

# the I/Q model's image rejection and sideband gains, with transistor points at two lo2x duties, outside CI
iq_records: all venv
	$(WITH_VENV) python3 scripts/iq_records.py

# unit tests of the measurement code, the model and the logic benches
test: logic venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
