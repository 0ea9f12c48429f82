# Mocza: build, test and sign off. `make conv` runs one transistor conversion at tt; `make check` runs all tests.

PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

RTL := rtl/mocza_ctrl.sv rtl/mocza_ctrl_cosim.sv
# the layout needs the klayout module, which the EDA Python has
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
VIN_FRAC ?= 0.05
# nine conversions run side by side with the block benches: 10 runs share the 8 cores
JOBS ?= 10

.PHONY: all setup gmid rtl layout layout-picture lint test conv conv-ends conv-tight offset-listing check signoff clean

all: gmid rtl layout

# SET-UP
setup:
	@for tool in ngspice iverilog yosys verilator $(SIGNOFF) make; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not installed"; exit 1; }; done
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

# GM/ID TABLES
gmid: gmid/tables/nmos_tt_vds300m.csv

gmid/tables/nmos_tt_vds300m.csv: gmid/sweep.py
	$(PYTHON) gmid/sweep.py

# CONVERSION CONTROL
rtl: build/rtl/mocza_ctrl_n128.vvp build/rtl/mocza_ctrl_n2048.vvp

build/rtl/mocza_ctrl_n%.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s mocza_ctrl_cosim -P mocza_ctrl_cosim.NFINE=$* $(RTL)

# LAYOUT OF INT1
layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.py spice/int1.spice
	@$(LAYOUT_PYTHON) -c "import gdstk, klayout.db" 2>/dev/null || $(LAYOUT_PYTHON) -m pip install --quiet -r requirements.txt
	$(LAYOUT_PYTHON) layout/int1.py $@

# the layout picture of doc/, from the GDS that `make layout` builds
layout-picture: build/layout/int1.gds
	$(LAYOUT_PYTHON) layout/picture.py build/layout/int1.gds doc/int1_layout.png

lint:
	verilator --lint-only -Wall --top-module mocza_ctrl_cosim $(RTL)

# TESTS OF THE PROJECT'S OWN MEASUREMENTS
test: lint
	$(PYTHON) -m unittest discover -s tests -t . -v

# MAIN JOB: ONE TRANSISTOR CONVERSION AT TT
conv: setup rtl
	$(SIGNOFF) sim signoff/mocza.toml conv --corner tt --at vin_frac=$(VIN_FRAC)

# RECORDS OUTSIDE CI: R5'S CONVERSIONS AT +-0.79 V, AT TT
conv-ends: setup rtl
	$(SIGNOFF) sim signoff/mocza.toml conv --corner tt --at vin_frac=-0.9875,0.9875 -j 2 --out build/signoff/conv-ends

# RECORD OUTSIDE CI: ONE CONVERSION AT THE CI DECK'S STEP CONTROL AND AT A TIGHTER ONE, WHICH MUST AGREE
conv-tight: setup rtl
	$(SIGNOFF) sim signoff/mocza.toml conv --corner tt --at vin_frac=$(VIN_FRAC) --out build/signoff/conv-ci & \
	CONV_TOLERANCE=tight $(SIGNOFF) sim signoff/mocza.toml conv --corner tt --at vin_frac=$(VIN_FRAC) --out build/signoff/conv-tight & \
	wait
	$(PYTHON) benches/same_record.py build/signoff/conv-ci build/signoff/conv-tight

# RECORD OUTSIDE CI: EACH OFFSET SAMPLE'S DAC SHARE AND REMAINDER, AT SS_COLD AND FF_HOT
OFFSET_OUT ?= build/signoff/offset-listing
OFFSET_JOBS ?= 3
offset-listing: setup
	@mkdir -p $(OFFSET_OUT); status=0; for corner in ss_cold ff_hot; do \
		$(SIGNOFF) sim signoff/mocza.toml offset --corner $$corner --samples 20 -j $(OFFSET_JOBS) \
			--out $(OFFSET_OUT)/$$corner > $(OFFSET_OUT)/$$corner.log 2>&1 || status=1; done; \
	$(PYTHON) benches/offset_listing.py $(OFFSET_OUT)/ss_cold $(OFFSET_OUT)/ff_hot > $(OFFSET_OUT)/listing.md || status=1; \
	cat $(OFFSET_OUT)/listing.md; \
	exit $$status

# EVERYTHING CI RUNS
check: setup all test signoff

signoff:
	status=0; for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build gmid/tables/*.csv
