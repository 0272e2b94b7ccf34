CELLS := gu_c2_x1 gu_dcvsl_xor2 gu_tgedcvsl_xor2 gu_ac2p_x1 gu_cd2_x1

VENV := build/venv
PYTHON := $(VENV)/bin/python

# The source tree is imported in place and never installed, so a copy of the tree builds its own cells.
export PYTHONPATH := $(CURDIR)
SETUP := $(VENV)/.setup

LEF := $(CELLS:%=build/lef/%.lef)
VERILOG := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)

ifeq ($(strip $(PYTHON_EXE)),)
$(error PYTHON_EXE is not set; it must name the machine's Python that has klayout.db)
endif

.PHONY: all setup gds lef views template verilog test signoff extract coupling data-delay

all: gds lef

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

views: lef
	mkdir -p lef
	install -m 644 $(LEF) lef/

template: | $(SETUP)
	$(PYTHON) tools/measure_template.py

verilog:
	@for file in $(VERILOG); do \
		test -f $$file || { echo "verilog: $$file is missing" >&2; exit 1; }; \
	done

# CHECKS
test: | $(SETUP)
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/gudrel.toml

extract: gds
	signoff extract signoff/gudrel.toml

# Extraction logs go to the run folder, so a sign-off report in build/signoff stays
data-delay: gds
	signoff extract signoff/gudrel.toml gu_dcvsl_xor2 sg13g2_xor2_1 --out build/extracted_delay/signoff
	$(PYTHON) sim/extracted/run.py --note doc/data_delay.md

coupling: extract
	$(PYTHON) -m gudrel.coupling --json build/coupling.json $(CELLS:%=build/extracted/%.spice)
