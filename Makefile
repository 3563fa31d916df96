PYTHON ?= python3
CORNER ?= tt
BUILD := build
OSDI := $(BUILD)/model/vco_div32.osdi
export PDK ?= ihp-sg13g2

.PHONY: all build model rtl synth test loop loop-codes model-bench model-runs restart-sweep logic coarse-step drift-curve model-tables restart-table divider-crossings signoff decks tables plots clean

all: build loop

build: model rtl

model: $(OSDI)

$(OSDI): model/vco_div32.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

rtl:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/pll_loop.vvp -s pll_loop rtl/*.sv
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module pll_loop rtl/*.sv
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang rtl/*.sv; synth -top pll_loop; stat"
	iverilog -g2012 -Wall -o $(BUILD)/rtl/pll_control.vvp -s pll_control rtl/*.sv
	verilator --lint-only -Wall --top-module pll_control rtl/*.sv
	yosys -q -l $(BUILD)/rtl/synth_control.log -p "read_slang rtl/*.sv; synth -top pll_control; check -assert; stat"

# Logic on the kit's cells, for the power bench until the flow's netlist replaces it
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_DIR ?= rtl
SYNTH_DIR ?= $(BUILD)/synth
synth:
	mkdir -p $(SYNTH_DIR)
	yosys -q -l $(SYNTH_DIR)/synth.log -p "read_liberty -lib $(LIBERTY); read_slang $(RTL_DIR)/*.sv --top pll_control; \
		synth -top pll_control -flatten; \
		dfflibmap -liberty $(LIBERTY); \
		abc -liberty $(LIBERTY); \
		hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		opt_clean -purge; \
		rename -enumerate -pattern cell_% t:sg13g2_*; \
		check -assert; \
		tee -o $(SYNTH_DIR)/cells.txt stat -liberty $(LIBERTY); \
		write_verilog -noattr $(SYNTH_DIR)/pll_control.v; \
		write_json $(SYNTH_DIR)/pll_control.json"

test: build
	$(PYTHON) -m pytest -q tests

loop: build
	$(PYTHON) bench/pll_bench.py loop --corner $(CORNER)

# The loop bench's preset codes at every corner, from the tail search and a coarse scan
loop-codes:
	$(PYTHON) bench/loop_codes.py

model-bench:
	$(PYTHON) bench/pll_bench.py model --corner $(CORNER)

# The model bench, the restart bench and then the model's own runs (cold locks, the chained noisy run and
# relocks) at CORNER
model-runs: build
	$(PYTHON) bench/pll_bench.py model-runs --corner $(CORNER)

# Relock over a d2 period of restart phase, on the records of a finished model-runs at CORNER
restart-sweep: build
	$(PYTHON) bench/model_runs.py --corner $(CORNER)

logic:
	$(PYTHON) bench/logic.py

# Coarse steps of each kind with the fine code moved on the same edge, on the schematic tank
coarse-step:
	$(PYTHON) bench/coarse_step.py --corner $(CORNER)

# Oscillator frequency against temperature at the START codes, for the logic bench's drift curve
drift-curve:
	$(PYTHON) bench/drift_curve.py --corner tt

# The logic bench's model tables, from the model bench's records at tt
model-tables:
	$(PYTHON) bench/pll_bench.py model --corner tt
	$(PYTHON) bench/pll_bench.py restart --corner tt
	$(PYTHON) tools/model_tables.py build/bench/tt/tuning.json build/bench/tt/oscillator.json --restart build/bench/tt/restart/restart.json

# The dividers' restart alone renewed in the logic bench's tables, from the restart bench at tt
restart-table:
	$(PYTHON) bench/pll_bench.py restart --corner tt
	$(PYTHON) tools/model_tables.py --restart-only --restart build/bench/tt/restart/restart.json

# The divider chain on transistors, counted in tank cycles at both band ends, at every crossing of tt, slow and fast
# transistors with -40, 0 and 125 C and 1.14 and 1.26 V; about 5 CPU-minutes a crossing, table in build/crossings
divider-crossings:
	$(PYTHON) bench/crossings.py

signoff: build
	signoff run signoff/pll.toml

# Block testbenches at one corner, for design work and the range crossings
DECKS := $(wildcard bench/*_tb.sp)
decks:
	@for deck in $(DECKS); do echo "== $$deck $(CORNER)"; tools/run_deck $$deck $(CORNER) || exit 1; done

tables:
	$(PYTHON) tools/gmid.py

plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf $(BUILD)
