# Layouts, views and checks of the rhd library. `make library` builds, `make test` checks.

PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)

# CELLS, central cells first
DRAWN := rhd_dfftg_1 rhd_inv_1 rhd_div2_1 rhd_presc23_1 rhd_buf_1 rhd_tiehi rhd_tielo
NO_DEVICE := rhd_tap rhd_fill_1 rhd_fill_2 rhd_fill_4
CELLS := $(DRAWN) $(NO_DEVICE)
KIT_CELLS := sg13g2_inv_1
JOBS ?= 2

.PHONY: all setup library layouts templates lef extract liberty verilog block dense test unit signoff lclayout-trial sizing-inv clean

all: library

# ENVIRONMENT
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

# BUILD
library: layouts lef extract liberty verilog block

layouts: setup
	$(PY) -m layout.draw $(CELLS)

# the template pass alone, on the kept cores in build/core
templates: setup
	for cell in $(CELLS); do $(PY) -m layout.template $$cell || exit 1; done

lef: layouts
	$(PY) -m layout.lef $(CELLS)

extract: layouts
	signoff extract signoff/rhd.toml $(CELLS) $(KIT_CELLS)

# one ngspice process a cell and corner, JOBS at a time
liberty: extract
	$(PY) -m char.run $(CELLS) --jobs $(JOBS)

verilog: liberty
	$(PY) -m char.verilog $(CELLS)

# the routed block through OpenROAD-flow-scripts, on the platform assembled in build/platform
block: verilog
	$(MAKE) -f block/block.mk block

# the same cells at 70% utilisation, to the detailed route
dense: verilog
	$(MAKE) -f block/block.mk dense

# CHECKS
# The unit tests run beside signoff, and their log is printed before signoff's, so that the verdict stays the
# last line.
test: library
	@mkdir -p build
	$(PY) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	signoff run signoff/rhd.toml > build/signoff.log 2>&1; verdict=$$?; \
	wait $$unit; tests=$$?; \
	cat build/unit.log build/signoff.log; \
	[ $$tests -eq 0 ] && [ $$verdict -eq 0 ]

unit: library
	$(PY) -m pytest -q tests

signoff: library
	signoff run signoff/rhd.toml

# the lclayout inverter beside the library's other cells, judged under its own name
lclayout-trial: layouts
	rm -rf build/trial/gds
	$(PY) -m layout.lclayout_run rhd_inv_1 --out build/lclayout
	$(PY) -m layout.template rhd_inv_1 --lclayout --out build/trial/gds
	cp $(patsubst %,build/gds/%.gds,$(filter-out rhd_inv_1,$(CELLS))) build/trial/gds/
	sed 's/^name = "rhd"/name = "rhd_trial"/' signoff/rhd.toml > build/trial/rhd_trial.toml
	signoff run build/trial/rhd_trial.toml --only drc,lvs -D layouts=build/trial/gds

clean:
	rm -rf build

# sizing of rhd_inv_1 at a fanout of four
sizing-inv:
	mkdir -p build/sizing
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	cp cells/rhd_inv_1/fo4.sp build/sizing/
	cd build/sizing && PDK=ihp-sg13g2 ngspice fo4.sp </dev/null 2>&1 | grep '^wp ='
