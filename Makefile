# Mocza: build, test and sign off. `make conv` runs one transistor conversion at tt; `make check` runs all tests.

PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

RTL := rtl/mocza_ctrl.sv rtl/mocza_ctrl_cosim.sv
MODEL := rtl/mocza_ctrl.sv model/mocza_analog.sv model/mocza_model_top.sv
# the layout needs the klayout module, which the EDA Python has
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
VIN_FRAC ?= 0.05
# nine conversions run side by side with the block benches: 10 runs share the 8 cores
JOBS ?= 10

.PHONY: all setup gmid rtl tb model logic-bench logic-flow layout layout-picture lint test conv conv-ends conv-tight conv-restarts icm-range offset-listing crossed datasheet-data datasheet-plots check signoff clean

all: gmid rtl tb model layout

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

# TESTBENCHES OF THE CONTROL, AROUND THE ANALOG PATH'S MODEL
TB_SOURCES := rtl/mocza_ctrl.sv model/mocza_analog.sv
tb: build/tb/mocza_ctrl_tb.vvp build/tb/mocza_ctrl_reset_tb.vvp

build/tb/%.vvp: tb/%.sv $(TB_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s $* $(TB_SOURCES) $<

logic-bench: setup
	$(PYTHON) benches/logic_bench.py

# THE CONTROL THROUGH THE KIT'S OPENROAD FLOW, IN build/flow, ON 2 CORES
logic-flow: setup
	NUM_CORES=2 flow/run.sh $(CURDIR)/build/flow
	$(PYTHON) benches/logic_flow.py --reuse

# REAL-NUMBER MODEL AROUND THE SAME CONTROL
model: build/model/mocza_model_n128.vvp build/model/mocza_model_n2048.vvp

build/model/mocza_model_n%.vvp: $(MODEL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s mocza_model_top -P mocza_model_top.NFINE=$* $(MODEL)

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
conv: setup rtl layout
	$(SIGNOFF) sim signoff/mocza.toml conv --corner tt --at vin_frac=$(VIN_FRAC)

# RECORDS OUTSIDE CI: R5'S CONVERSIONS AT +-0.79 V, AT TT
conv-ends: setup rtl layout
	$(SIGNOFF) sim signoff/mocza.toml conv --corner tt --at vin_frac=-0.9875,0.9875 -j 2 --out build/signoff/conv-ends

# RECORD OUTSIDE CI: ONE CONVERSION AT THE CI DECK'S STEP CONTROL AND AT A TIGHTER ONE, JUDGED AGAINST EACH OTHER
conv-tight: setup rtl layout
	$(SIGNOFF) sim signoff/mocza.toml conv --corner tt --at vin_frac=$(VIN_FRAC) --out build/signoff/conv-ci & \
	ci=$$!; $(SIGNOFF) sim signoff/records/mocza_records.toml conv_tight --corner tt --at vin_frac=$(VIN_FRAC) \
		--out build/signoff/conv-tight & \
	tight=$$!; status=0; wait $$ci || status=1; wait $$tight || status=1; \
	$(PYTHON) benches/same_record.py build/signoff/conv-ci build/signoff/conv-tight || status=1; exit $$status

# RECORD OUTSIDE CI: FF_HOT -70 %, WHICH CI'S CHAIN CONVERTS WITHOUT A STOP, RUN AS CI RUNS IT AND WITH A RESTART AT
# EVERY CHECKPOINT, JUDGED AGAINST EACH OTHER (design review R17); and, as the floor that any other step history sets,
# the same conversion unbroken with its checkpoints' breakpoints 3 us later, judged against CI's too (printed only)
conv-restarts: setup rtl layout
	$(SIGNOFF) sim signoff/mocza.toml conv --corner ff_hot --at vin_frac=-0.7 \
		--out build/signoff/conv-ci-ff & \
	ci=$$!; $(SIGNOFF) sim signoff/records/mocza_records.toml conv_every_checkpoint --corner ff_hot \
		--at vin_frac=-0.7 --out build/signoff/conv-restarts & \
	restarts=$$!; $(SIGNOFF) sim signoff/records/mocza_records.toml conv_late_marks --corner ff_hot \
		--at vin_frac=-0.7 --out build/signoff/conv-late-marks & \
	late=$$!; status=0; wait $$ci || status=1; wait $$restarts || status=1; wait $$late || status=1; \
	$(PYTHON) benches/same_record.py build/signoff/conv-ci-ff build/signoff/conv-restarts || status=1; \
	echo "step-history floor, not judged:"; \
	$(PYTHON) benches/same_record.py build/signoff/conv-ci-ff build/signoff/conv-late-marks; exit $$status

# RECORD OUTSIDE CI: THE SECOND REVIEW'S S3, ONE CONVERSION AT TT WITH THE INPUT COMMON MODE AT 0.54 V AND AT 0.66 V
icm-range: setup rtl layout
	CONV_INPUT_CM=0.54 $(SIGNOFF) sim signoff/mocza.toml conv --corner tt --at vin_frac=$(VIN_FRAC) --out build/signoff/icm-0.54 & \
	low=$$!; \
	CONV_INPUT_CM=0.66 $(SIGNOFF) sim signoff/mocza.toml conv --corner tt --at vin_frac=$(VIN_FRAC) --out build/signoff/icm-0.66 & \
	high=$$!; status=0; wait $$low || status=1; wait $$high || status=1; exit $$status

# RECORD OUTSIDE CI: EACH OFFSET SAMPLE'S DAC SHARE AND REMAINDER, AT SS_COLD AND FF_HOT
OFFSET_OUT ?= build/signoff/offset-listing
OFFSET_JOBS ?= 3
offset-listing: setup layout
	@mkdir -p $(OFFSET_OUT); status=0; for corner in ss_cold ff_hot; do \
		$(SIGNOFF) sim signoff/mocza.toml offset --corner $$corner --samples 20 -j $(OFFSET_JOBS) \
			--out $(OFFSET_OUT)/$$corner > $(OFFSET_OUT)/$$corner.log 2>&1 || status=1; done; \
	$(PYTHON) benches/offset_listing.py $(OFFSET_OUT)/ss_cold $(OFFSET_OUT)/ff_hot > $(OFFSET_OUT)/listing.md || status=1; \
	cat $(OFFSET_OUT)/listing.md; \
	exit $$status

# RECORD OUTSIDE CI: EACH BLOCK'S SHORTEST BENCH AT THE CROSSED CORNERS OF signoff/crossed/mocza_crossed.toml
CROSSED_OUT ?= build/signoff/crossed
CROSSED_CORNERS ?= ss_cold_hv ff_hot_lv ss_cold_bcs ff_hot_wcs
CROSSED_JOBS ?= 2
crossed: setup layout
	@mkdir -p $(CROSSED_OUT); status=0; for corner in $(CROSSED_CORNERS); do \
		$(SIGNOFF) sim signoff/crossed/mocza_crossed.toml int1_gain bias_startup int2_loop comp_decide switch_settle \
			clkgen_gaps --corner $$corner --samples 2 -j $(CROSSED_JOBS) --out $(CROSSED_OUT)/$$corner \
			> $(CROSSED_OUT)/$$corner.log 2>&1 || status=1; \
		grep -E "^row|runs? failed|not measured" $(CROSSED_OUT)/$$corner.log | sed "s/^/$$corner: /"; done; \
	exit $$status

# DATASHEET: THE RUNS BEHIND ITS PLOTS (ABOUT 25 MIN OF ONE CORE), THEN THE PLOTS FROM doc/plots/data
# signoff sim exits 1 when a row misses, as noise does; only a missed row with no failed run carries on.
SHEET_OUT ?= build/signoff/datasheet
sheet_sim = $(SIGNOFF) sim signoff/mocza.toml $(1) -j 1 --out $(SHEET_OUT)/$(2) > $(SHEET_OUT)/$(2).log 2>&1 \
	|| { grep -q "^row .*, missed" $(SHEET_OUT)/$(2).log && ! grep -qE "runs? failed|not measured" $(SHEET_OUT)/$(2).log; } \
	|| { cat $(SHEET_OUT)/$(2).log; exit 1; }

datasheet-data: setup layout model
	@mkdir -p $(SHEET_OUT)
	$(call sheet_sim,int1_stair --corner ss_cold,stair_ss_cold)
	$(call sheet_sim,int1_stair --corner tt,stair_tt)
	$(call sheet_sim,model_inl --corner tt --samples 20,inl)
	$(call sheet_sim,model_noise --corner tt,noise)
	$(call sheet_sim,bias_startup --corner tt --at ramp=1u,bias)
	$(call sheet_sim,int2_loop --corner tt,int2)
	$(call sheet_sim,comp_decide --corner tt --samples 0,comp)
	$(call sheet_sim,clkgen_gaps --corner tt,clkgen)
	$(PYTHON) doc/plots/collect.py stair $(SHEET_OUT)/stair_ss_cold ss_cold
	$(PYTHON) doc/plots/collect.py stair $(SHEET_OUT)/stair_tt tt
	$(PYTHON) doc/plots/collect.py inl $(SHEET_OUT)/inl
	$(PYTHON) doc/plots/collect.py noise $(SHEET_OUT)/noise
	$(PYTHON) doc/plots/collect.py power $(SHEET_OUT)/stair_tt $(SHEET_OUT)/bias $(SHEET_OUT)/int2 $(SHEET_OUT)/comp $(SHEET_OUT)/clkgen
	$(PYTHON) doc/plots/collect.py model $(SHEET_OUT)/noise/spec/model_noise/tt_temp_27/model_params.json

datasheet-plots: setup
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt
	for plot in int1_gain conv_error inl noise power; do $(PYTHON) doc/plots/$$plot.py || exit 1; done

# EVERYTHING CI RUNS
check: setup all test signoff

# The configurations run side by side, each into its own log, so that int1's checks fill the cores that the
# conversions leave; the logs are printed whole, one after the other, then each conversion's chain (its restarts and
# stops) and its decision and Q-hold counts, which signoff's log gives only as rows.
signoff:
	@mkdir -p build/signoff; pids=""; for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		$(SIGNOFF) run -j $(JOBS) $$config > build/signoff/$$name.log 2>&1 & pids="$$pids $$!:$$name"; done; \
	status=0; for entry in $$pids; do wait $${entry%%:*} || status=1; done; \
	for entry in $$pids; do echo "== signoff run $${entry#*:}"; cat build/signoff/$${entry#*:}.log; done; \
	echo "== conversions' chains, as conv printed them"; for log in build/signoff/mocza/spec/conv/*/command.log; do \
		[ -f "$$log" ] || { echo "no conversion log in build/signoff/mocza/spec/conv"; break; }; \
		echo "$$(basename $$(dirname $$log)): $$(grep -E '^(runs|restarts|stop_[0-9]+_us|wrong_decisions|q_hold_errors) = ' $$log | tr '\n' ' ')"; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build gmid/tables/*.csv
