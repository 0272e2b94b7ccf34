CELLS := gu_c2_x1 gu_dcvsl_xor2 gu_tgedcvsl_xor2 gu_ac2p_x1 gu_cd2_x1

VENV := build/venv
PYTHON := $(VENV)/bin/python

# The source tree is imported in place and never installed, so a copy of the tree builds its own cells.
export PYTHONPATH := $(CURDIR)
SETUP := $(VENV)/.setup

LEF := $(CELLS:%=build/lef/%.lef)
# The first Liberty file gives the specify values, and the other must hold the same arcs.
LIBERTY := lib/gudrel_typ_1p20V_25C.lib lib/gudrel_slow_1p08V_125C.lib
KIT_CELLS := sg13g2_xor2_1 sg13g2_xnor2_1

ifeq ($(strip $(PYTHON_EXE)),)
$(error PYTHON_EXE is not set; it must name the machine's Python that has klayout.db)
endif

JOBS ?= 2

.PHONY: all setup gds lef lib views template verilog datasheets test signoff extract coupling data-delay variants

all: gds lef lib verilog

# ENVIRONMENT
setup: $(SETUP)

# PYTHON_EXE may itself be a venv, whose packages --system-site-packages alone would not reach, so its
# site-packages folder is also added through a .pth file.
$(SETUP): pyproject.toml
	test -x $(PYTHON) || $(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON_EXE) -c 'import sysconfig; print(sysconfig.get_path("purelib"))' \
		> "$$($(PYTHON) -c 'import sysconfig; print(sysconfig.get_path("purelib"))')/python_exe.pth"
	$(PYTHON) -m pip install --disable-pip-version-check --quiet 'pytest>=7'
	touch $@

# VIEWS
gds: | $(SETUP)
	$(PYTHON) -m gudrel.build --out build/gds $(CELLS)

lef: $(LEF)

$(LEF): build/lef/%.lef: gds
	$(PYTHON) -m gudrel.lef --gds build/gds/$*.gds --cdl cells/$*/$*.cdl --out $@ $*

# The characteriser runs on the netlists that signoff extracts, with a kit inverter as the rails' load in
# the setup and hold trials. It writes build/lib, which views copies to lib/ for committing.
lib: extract | $(SETUP)
	$(PYTHON) -m gudrel.char --corner typ --corner slow -j $(JOBS) --out build/lib $(CHAR_FLAGS) $(CELLS)

views: lef
	mkdir -p lef lib verilog
	install -m 644 $(LEF) lef/
	test ! -d build/lib || install -m 644 build/lib/*.lib lib/
	$(MAKE) verilog
	install -m 644 build/verilog/gudrel.v verilog/

template: | $(SETUP)
	$(PYTHON) tools/measure_template.py

verilog: | $(SETUP)
	$(PYTHON) -m gudrel.verilog $(LIBERTY:%=--lib %) --out build/verilog $(CELLS)

# The XOR2 pages quote the kit's XOR2 and XNOR2, characterised here on their own extracted netlists.
datasheets: extract | $(SETUP)
	signoff extract signoff/gudrel.toml $(KIT_CELLS)
	$(PYTHON) -m gudrel.char.kit --corner typ --corner slow -j $(JOBS) --out build/datasheets/kit.json $(KIT_CELLS)
	$(PYTHON) -m gudrel.datasheet $(LIBERTY:%=--lib %) --kit build/datasheets/kit.json --out doc/datasheets $(CELLS)

# CHECKS
# The characteriser's cross-checks simulate the extracted netlists, so the tests extract first.
test: extract | $(SETUP)
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/gudrel.toml

# Cells at sizes other than their CDL's, each built under its own name and judged by drc, lvs and lef alone
variants: | $(SETUP)
	$(PYTHON) -m gudrel.variants --cases tests/cases/variants.toml --config signoff/variants.toml --out build/variants
	signoff run signoff/variants.toml --only drc,lvs,lef

extract: gds
	signoff extract signoff/gudrel.toml $(CELLS) sg13g2_inv_1

# Extraction logs go to the run folder, so a sign-off report in build/signoff stays
data-delay: gds
	signoff extract signoff/gudrel.toml gu_dcvsl_xor2 sg13g2_xor2_1 --out build/extracted_delay/signoff
	$(PYTHON) sim/extracted/run.py --note doc/data_delay.md

coupling: extract
	$(PYTHON) -m gudrel.coupling --json build/coupling.json $(CELLS:%=build/extracted/%.spice)
