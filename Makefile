# =============================================================================
# Makefile    build and check the sidelatch library
# =============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
# The cell and corner lists need only the standard library, so the machine's python3
# reads them before the project environment exists.
CELLS   := $(shell python3 -m sidelatch.cells)
$(if $(strip $(CELLS)),,$(error no library cells read from signoff/sidelatch.toml))
# Cells with a characterisation description have timing views; the others wait in signoff/pending.
TIMED   := $(shell python3 -m sidelatch.characterize.cells)
$(if $(strip $(TIMED)),,$(error no timed cells read from sidelatch/characterize/cells.py))
CORNERS := $(shell python3 -m sidelatch.corners)
$(if $(strip $(CORNERS)),,$(error no corners read from signoff/sidelatch.limits.toml))
TYPICAL := tt_025C_1v80
CONFIG  := signoff/sidelatch.toml

BUILD   := build
MAGS    := $(CELLS:%=$(BUILD)/layout/%.mag)
CDLS    := $(CELLS:%=$(BUILD)/cdl/%.cdl)
GDSS    := $(CELLS:%=$(BUILD)/gds/%.gds)
LEFS    := $(CELLS:%=$(BUILD)/lef/%.lef)
LIBLEF  := $(BUILD)/lef/sidelatch.lef
NETLIST := $(CELLS:%=$(BUILD)/extracted/%.spice)
RESULTS := $(foreach corner,$(CORNERS),$(TIMED:%=$(BUILD)/characterize/$(corner)/%.json))
LIBS    := $(CORNERS:%=$(BUILD)/lib/sidelatch__%.lib)
MODELS  := $(TIMED:%=$(BUILD)/verilog/%.v) $(BUILD)/verilog/sidelatch.v
BENCHES := $(BUILD)/benches/balance.sp
STAMP   := $(VENV)/installed
# nproc heeds OMP_NUM_THREADS, so the cores are counted without it.
TEST_JOBS := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

LAYOUT_SOURCES       := $(wildcard sidelatch/layout/*.py) template/hs_row.toml
CHARACTERIZE_SOURCES := $(filter-out %/liberty.py %/verilog.py,$(wildcard sidelatch/characterize/*.py)) sidelatch/ngspice.py sidelatch/corners.py

.PHONY: all install views drawn extracted timing check test signoff update study-clock-buffer study-pulse-width study-constraint-interpolation study-edff-sizing clean

# -----------------------------------------------------------------------------
# Library views under build/
# -----------------------------------------------------------------------------

all: views

views: drawn extracted timing

drawn: $(BUILD)/template/hs_row.toml $(MAGS) $(CDLS) $(GDSS) $(LEFS) $(LIBLEF)

extracted: $(NETLIST)

timing: $(LIBS) $(MODELS) $(BENCHES)

# -----------------------------------------------------------------------------
# Project environment
# -----------------------------------------------------------------------------

install: $(STAMP)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

# -----------------------------------------------------------------------------
# Drawn views
# -----------------------------------------------------------------------------

$(BUILD)/template/hs_row.toml: $(wildcard sidelatch/template/*.py) | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m sidelatch.template -o $@

$(BUILD)/layout/%.mag: layout/plans/%.py $(LAYOUT_SOURCES) | $(STAMP)
	$(PYTHON) -m sidelatch.layout $* --out $(BUILD)/layout

$(BUILD)/cdl/%.cdl: xschem/%.sch xschem/%.sym layout/plans/%.py sidelatch/cdl.py | $(STAMP)
	$(PYTHON) -m sidelatch.cdl $* --out $(BUILD)/cdl

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: $(BUILD)/layout/%.mag sidelatch/magic.py | $(STAMP)
	$(PYTHON) -m sidelatch.magic $* --layout $(BUILD)/layout --gds $(BUILD)/gds --lef $(BUILD)/lef

$(LIBLEF): $(LEFS)
	$(PYTHON) -m sidelatch.magic --library $@ $(LEFS)

# -----------------------------------------------------------------------------
# Extraction and characterisation
# -----------------------------------------------------------------------------

# Extract the committed layout against the committed CDL, as signoff's arcs check does.
$(BUILD)/extracted/%.spice: layout/%.mag cdl/%.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

$(RESULTS) &: $(TIMED:%=$(BUILD)/extracted/%.spice) $(CHARACTERIZE_SOURCES) | $(STAMP)
	$(PYTHON) -m sidelatch.characterize --netlists $(BUILD)/extracted --out $(BUILD)/characterize

$(BUILD)/lib/sidelatch__%.lib: $(RESULTS) $(LEFS) sidelatch/characterize/liberty.py
	@mkdir -p $(@D)
	$(PYTHON) -m sidelatch.characterize.liberty --corner $* --results $(BUILD)/characterize --lef-dir $(BUILD)/lef -o $@

$(MODELS) &: $(BUILD)/lib/sidelatch__$(TYPICAL).lib sidelatch/characterize/verilog.py
	$(PYTHON) -m sidelatch.characterize.verilog --liberty $< --out $(BUILD)/verilog

$(BUILD)/benches/balance.sp: $(wildcard sidelatch/benches/*.py) sidelatch/characterize/cells.py sidelatch/characterize/grid.py \
                            sidelatch/cells.py sidelatch/cdl.py $(CONFIG) $(TIMED:%=layout/plans/%.py) $(RESULTS) | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m sidelatch.benches.balance -o $@

# -----------------------------------------------------------------------------
# Committed views from build/
# -----------------------------------------------------------------------------

update: views
	cp $(BUILD)/template/hs_row.toml template/
	cp $(MAGS) layout/
	cp $(CDLS) cdl/
	cp $(LEFS) $(LIBLEF) lef/
	@mkdir -p lib verilog benches
	cp $(LIBS) lib/
	cp $(MODELS) verilog/
	cp $(BENCHES) benches/

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# Run the sign-off even when a test fails, and fail if either failed.
check: views
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

test: views
	@start=$$(date +%s); status=0; \
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) --dist loadgroup --durations=10 tests || status=$$?; \
	echo "make: own tests $$(( $$(date +%s) - start )) s"; exit $$status

signoff: views
	@start=$$(date +%s); status=0; \
	signoff run $(CONFIG) || status=$$?; \
	echo "make: signoff run $$(( $$(date +%s) - start )) s"; exit $$status

study-clock-buffer: | $(STAMP)
	$(PYTHON) -m sidelatch.studies.clock_buffer_effort -o doc/studies/clock_buffer_effort.rst

study-pulse-width: | $(STAMP)
	$(PYTHON) -m sidelatch.studies.pulse_width -o doc/studies/pulse_width.rst

study-constraint-interpolation: | $(STAMP)
	$(PYTHON) -m sidelatch.studies.constraint_interpolation -o doc/studies/constraint_interpolation.rst

study-edff-sizing: | $(STAMP)
	$(PYTHON) -m sidelatch.studies.edff_sizing -o doc/studies/edff_sizing.rst

clean:
	rm -rf $(BUILD)
