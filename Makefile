# =============================================================================
# Makefile    build and check the sidelatch library
# =============================================================================

PYTHON  ?= python3
CELLS   := $(shell $(PYTHON) -m sidelatch.cells)
$(if $(strip $(CELLS)),,$(error no library cells read from signoff/sidelatch.toml))
CONFIG  := signoff/sidelatch.toml

BUILD   := build
MAGS    := $(CELLS:%=$(BUILD)/layout/%.mag)
CDLS    := $(CELLS:%=$(BUILD)/cdl/%.cdl)
GDSS    := $(CELLS:%=$(BUILD)/gds/%.gds)
LEFS    := $(CELLS:%=$(BUILD)/lef/%.lef)
LIBLEF  := $(BUILD)/lef/sidelatch.lef

LAYOUT_SOURCES := $(wildcard sidelatch/layout/*.py) template/hs_row.toml

.PHONY: all views check test signoff update study-clock-buffer study-pulse-width clean

# -----------------------------------------------------------------------------
# Library views under build/
# -----------------------------------------------------------------------------

all: views

views: $(BUILD)/template/hs_row.toml $(MAGS) $(CDLS) $(GDSS) $(LEFS) $(LIBLEF)

$(BUILD)/template/hs_row.toml: $(wildcard sidelatch/template/*.py)
	@mkdir -p $(@D)
	$(PYTHON) -m sidelatch.template -o $@

$(BUILD)/layout/%.mag: layout/plans/%.py $(LAYOUT_SOURCES)
	$(PYTHON) -m sidelatch.layout $* --out $(BUILD)/layout

$(BUILD)/cdl/%.cdl: xschem/%.sch xschem/%.sym layout/plans/%.py sidelatch/cdl.py
	$(PYTHON) -m sidelatch.cdl $* --out $(BUILD)/cdl

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: $(BUILD)/layout/%.mag sidelatch/magic.py
	$(PYTHON) -m sidelatch.magic $* --layout $(BUILD)/layout --gds $(BUILD)/gds --lef $(BUILD)/lef

$(LIBLEF): $(LEFS)
	$(PYTHON) -m sidelatch.magic --library $@ $(LEFS)

# -----------------------------------------------------------------------------
# Committed views from build/
# -----------------------------------------------------------------------------

update: views
	cp $(BUILD)/template/hs_row.toml template/
	cp $(MAGS) layout/
	cp $(CDLS) cdl/
	cp $(LEFS) $(LIBLEF) lef/

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

check: test signoff

test: views
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run $(CONFIG)

study-clock-buffer:
	$(PYTHON) -m sidelatch.studies.clock_buffer_effort -o doc/studies/clock_buffer_effort.rst

study-pulse-width:
	$(PYTHON) -m sidelatch.studies.pulse_width -o doc/studies/pulse_width.rst

clean:
	rm -rf $(BUILD)
