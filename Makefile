# bocca-dq build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all deps netlists test lane eye signoff logic clean trim-codes wire-study

all: netlists logic-bench model

# Netlist each leaf
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym) spice/kit_schematics.py spice/junctions.py
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x -o build/xschem --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@# Split bus pins, which xschem joins with commas on the port line and ngspice then leaves floating
	sed -i '/^\*\*\.subckt / s/,/ /g' $@
	@# Give the .subckt line the parameter defaults of the leaf's template (legs on the driver legs)
	params=$$(sed -n 's/^template="\([^"]*\)"}$$/\1/p' $<); \
	if [ -n "$$params" ]; then sed -i "/^\*\*\.subckt / s/$$/ $$params/" $@; fi
	python3 spice/kit_schematics.py $@
	python3 spice/junctions.py $@

# Build the logic testbench around the model
LOGIC_BENCH_SOURCES = rtl/phy_pkg.sv $(filter-out rtl/phy_pkg.sv,$(wildcard rtl/*.sv)) model/phy_model.sv \
	benches/logic/tb_logic.sv

logic-bench: build/verilator/logic_bench/tb_logic

# Compile the simulation's fast path at -O3, because Verilator's default of -Os leaves the model's
# arithmetic about a third slower
build/verilator/logic_bench/tb_logic: $(LOGIC_BENCH_SOURCES) benches/common/phy_harness.svh
	@mkdir -p build/verilator/logic_bench
	verilator --binary --timing --assert -Wall --timescale 1ps/1ps -O3 -MAKEFLAGS OPT_FAST=-O3 -Ibenches/common \
		--top-module tb_logic -Mdir build/verilator/logic_bench -o tb_logic $(LOGIC_BENCH_SOURCES)

# Build the read-training testbench on the model
MODEL_SOURCES = rtl/phy_pkg.sv $(filter-out rtl/phy_pkg.sv,$(wildcard rtl/*.sv)) model/phy_model.sv model/tb_train.sv

.PHONY: model
model: build/verilator/tb_train build/verilator/tb_hold

build/verilator/tb_train: $(MODEL_SOURCES) benches/common/phy_harness.svh
	@mkdir -p build/verilator/tb_train.obj
	verilator --binary --timing --assert -Wall --timescale 1ps/1ps -O3 -Ibenches/common --top-module tb_train \
		-Mdir build/verilator/tb_train.obj -o ../tb_train $(MODEL_SOURCES)

# Build the testbench that holds given codes on the model
HOLD_SOURCES = $(filter-out model/tb_train.sv,$(MODEL_SOURCES)) model/tb_hold.sv

build/verilator/tb_hold: $(HOLD_SOURCES) benches/common/phy_harness.svh
	@mkdir -p build/verilator/tb_hold.obj
	verilator --binary --timing --assert -Wall --timescale 1ps/1ps -O3 -Ibenches/common --top-module tb_hold \
		-Mdir build/verilator/tb_hold.obj -o ../tb_hold $(HOLD_SOURCES)

# Install the Python packages the benches and tests import
deps:
	python3 -m pip install -q --disable-pip-version-check numpy pytest matplotlib

test: deps netlists model
	python3 -m pytest -q tests

lane: deps netlists model
	signoff sim signoff/bocca_dq.toml lane --corner tt

# Draw the read eye at tt from the last lane run
eye: deps
	PYTHONPATH=. python3 benches/lane/plot_eye.py tt
	PYTHONPATH=. python3 benches/lane/plot_eye.py ss

signoff: netlists
	signoff run signoff/bocca_dq.toml

# Lint the logic and count its cells in the ASAP7 library (slow corner, RVT), mapped for area
LOGIC_SOURCES := $(addprefix rtl/,phy_pkg.sv zq_cal.sv rd_fifo.sv gearbox.sv prbs7.sv phy_regs.sv phy_seq.sv rd_train.sv phy_logic.sv)
FLOW_HOME ?= /opt/orfs/flow
ASAP7_LIB_DIR := $(FLOW_HOME)/platforms/asap7/lib/NLDM
LOGIC_LIBERTY := $(addprefix $(ASAP7_LIB_DIR)/asap7sc7p5t_,AO_RVT_SS_nldm_211120.lib.gz INVBUF_RVT_SS_nldm_220122.lib.gz \
	OA_RVT_SS_nldm_211120.lib.gz SIMPLE_RVT_SS_nldm_211120.lib.gz SEQ_RVT_SS_nldm_220123.lib)
LOGIC_DONT_USE := -dont_use *x1p* -dont_use *xp* -dont_use SDF* -dont_use ICG*

logic:
	verilator --lint-only -Wall --top-module phy_logic $(LOGIC_SOURCES)
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -p "read_slang $(LOGIC_SOURCES) --top phy_logic; \
		synth -top phy_logic -flatten; dfflibmap $(addprefix -liberty ,$(LOGIC_LIBERTY)) $(LOGIC_DONT_USE); \
		abc -script +strash;dch;amap $(addprefix -liberty ,$(LOGIC_LIBERTY)) $(LOGIC_DONT_USE); opt_clean; \
		stat $(addprefix -liberty ,$(LOGIC_LIBERTY))"
	@cells=$$(sed -n 's/^ *\([0-9][0-9]*\) .* cells$$/\1/p' build/logic/yosys.log | tail -1); \
	test -n "$$cells" || { echo "no cell count in build/logic/yosys.log"; exit 1; }; \
	echo "logic cells = $$cells (limit 8000)"; test $$cells -le 8000

clean:
	rm -rf build

# Run each block's shortest bench at four crossings of the specification's ranges that the locked corners leave out
CROSSINGS := slow_cold fast_hot_low ss_passives_low ff_passives_high
CROSSED_BENCHES := dqs_delay offset clock_load vref_dac zq legs clocks_tx clocks_rx
CROSSED_DECKS := clocks_tx clocks_rx
CROSSED_slow_cold := --corner ss --at=vdd=0.665 --at=temp=0 --at=rscale=1.15 --at=cscale=1.15
CROSSED_fast_hot_low := --corner ff --at=vdd=0.665 --at=temp=100 --at=rscale=0.85 --at=cscale=0.85
CROSSED_ss_passives_low := --corner ss --at=vdd=0.665 --at=temp=100 --at=rscale=0.85 --at=cscale=0.85
CROSSED_ff_passives_high := --corner ff --at=vdd=0.735 --at=temp=0 --at=rscale=1.15 --at=cscale=1.15
# Runs at once, each one ngspice
CROSSED_JOBS ?= 3
CROSSED_RUNS := $(foreach crossing,$(CROSSINGS),$(CROSSED_BENCHES:%=build/crossed/$(crossing)/%.log))

.PHONY: crossed crossed-runs
crossed: netlists
	rm -rf build/crossed
	$(MAKE) --no-print-directory -j $(CROSSED_JOBS) crossed-runs
	python3 benches/crossed/table.py $(foreach crossing,$(CROSSINGS),--crossing '$(crossing) $(CROSSED_$(crossing))') \
		$(CROSSED_BENCHES:%=--bench %)

crossed-runs: $(CROSSED_RUNS)

# Record signoff's exit status and go on, because the table reports every failed run.
# signoff refuses rscale on a deck that never reads it, and neither clock deck nor its cells does.
build/crossed/%.log:
	@mkdir -p $(@D)
	/usr/bin/time -f "wall=%e user=%U system=%S" -o build/crossed/$*.time \
		signoff sim signoff/bocca_dq.toml $(notdir $*) -j 1 --out build/crossed/$* \
		$(if $(filter $(notdir $*),$(CROSSED_DECKS)),$(filter-out --at=rscale=%,$(CROSSED_$(patsubst %/,%,$(dir $*)))),$(CROSSED_$(patsubst %/,%,$(dir $*)))) \
		> $@ 2>&1; echo "signoff sim exit status $$?" >> $@

# Wire-load study: every leaf net's load and every route estimate doubled (-D wires=2x), the benches that the
# specification's margins hang on, beside the 1x figures of the last CI run (WIRE_BASE)
WIRE_RUNS := tt_offset ss_offset ff_offset ss_dqs_delay tt_lane ss_lane
WIRE_BASE ?= build/signoff/bocca_dq/spec
# Runs at once, each one ngspice
WIRE_JOBS ?= 3

.PHONY: wire-study wire-study-runs
wire-study: netlists model
	rm -rf build/wires
	$(MAKE) --no-print-directory -j $(WIRE_JOBS) wire-study-runs
	PYTHONPATH=. python3 benches/wires/table.py --runs build/wires --base $(WIRE_BASE)

wire-study-runs: $(WIRE_RUNS:%=build/wires/%.done)

# A run's name is CORNER_BENCH
wire_corner = $(firstword $(subst _, ,$1))
wire_bench = $(patsubst $(call wire_corner,$1)_%,%,$1)

# Record signoff's exit status and go on, because the table reports every failed run
build/wires/%.done:
	@mkdir -p build/wires/$*
	/usr/bin/time -f "wall=%e user=%U system=%S" -o build/wires/$*/$(call wire_bench,$*).time \
		signoff sim -D wires=2x signoff/bocca_dq.toml $(call wire_bench,$*) -j 1 --corner $(call wire_corner,$*) \
		--out build/wires/$*/$(call wire_bench,$*) > build/wires/$*/$(call wire_bench,$*).log 2>&1; \
		echo "signoff sim exit status $$?" >> build/wires/$*/$(call wire_bench,$*).log
	@touch $@

# Run the model bench at tt and ss on ten mismatch seeds outside the fixed set
MODEL_SEEDS := 21 22 23 24 25 27 37 58 73 91
MODEL_SEED_CORNERS := tt ss
# Runs at once, each one ngspice
MODEL_SEED_JOBS ?= 3
MODEL_SEED_RUNS := $(foreach corner,$(MODEL_SEED_CORNERS),$(MODEL_SEEDS:%=build/seeds/seed%_$(corner)/model.log))

.PHONY: model-seeds model-seed-runs
model-seeds: netlists model
	rm -rf build/seeds
	$(MAKE) --no-print-directory -j $(MODEL_SEED_JOBS) model-seed-runs
	PYTHONPATH=. python3 benches/model/seeds.py --runs build/seeds $(MODEL_SEEDS:%=--seed %) \
		$(MODEL_SEED_CORNERS:%=--corner %)

model-seed-runs: $(MODEL_SEED_RUNS)

# Record signoff's exit status and go on, because the table reports every failed run.
build/seeds/%/model.log:
	@mkdir -p $(@D)
	/usr/bin/time -f "wall=%e user=%U system=%S" -o build/seeds/$*/model.time \
		env LANE_SEED=$(patsubst seed%,%,$(word 1,$(subst _, ,$*))) signoff sim signoff/bocca_dq.toml model -j 1 \
		--corner $(word 2,$(subst _, ,$*)) --out build/seeds/$*/model > $@ 2>&1; \
		echo "signoff sim exit status $$?" >> $@

# Search every trim code of both slicers on the offset bench's seeds, the corners side by side with one ngspice
# run each
TRIM_CODES_CORNERS := tt ss ff
TRIM_CODES_RUNS := $(TRIM_CODES_CORNERS:%=build/trim_codes/%.log)

.PHONY: trim-codes-runs
trim-codes: netlists
	rm -rf build/trim_codes
	$(MAKE) --no-print-directory -j 3 trim-codes-runs
	for corner in $(TRIM_CODES_CORNERS); do \
		echo "== $$corner"; grep -E "^(trim codes|seed [0-9]+: failed|smallest|largest|steps at|outside|CPU|failed_seeds|falling|codes_outside)|failed|exit status" build/trim_codes/$$corner.log; \
		cat build/trim_codes/$$corner.time; \
	done | tee build/trim_codes/summary.txt

trim-codes-runs: $(TRIM_CODES_RUNS)

# Record signoff's exit status and go on, because the summary lists every failure
build/trim_codes/%.log:
	@mkdir -p $(@D)
	/usr/bin/time -f "wall=%e user=%U system=%S" -o build/trim_codes/$*.time \
		signoff sim signoff/bocca_dq.toml trim_codes -j 1 --corner $* --out build/trim_codes/$* \
		> $@ 2>&1; echo "signoff sim exit status $$?" >> $@

# Fit the bench channel to a lossier target in build/lossy and run the lane on it at one corner. CI runs neither.
LOSSY_DB ?= 6.5
LOSSY_CORNER ?= ss

.PHONY: lossy-channel
lossy-channel: netlists model
	rm -rf build/lossy
	@mkdir -p build/lossy
	python3 benches/channel/fit.py --target-db $(LOSSY_DB) --out build/lossy/channel.spice
	@# Record signoff's exit status, print the lane's figures and pass the status on
	/usr/bin/time -f "wall=%e user=%U system=%S" -o build/lossy/lane.time \
		env SPICE_POOL=1 LANE_CHANNEL=build/lossy/channel.spice signoff sim signoff/bocca_dq.toml lane -j 1 \
		--corner $(LOSSY_CORNER) --out build/lossy/lane > build/lossy/lane.log 2>&1; status=$$?; \
		echo "signoff sim exit status $$status" >> build/lossy/lane.log; \
		grep -hE "channel |settled in|failed|^[a-z0-9_]+ = " build/lossy/lane/spec/lane/$(LOSSY_CORNER)/command.log; \
		cat build/lossy/lane.log build/lossy/lane.time; exit $$status

# Make the logic bench's tables again from a model run at tt on the lane's default seed
.PHONY: logic-tables
logic-tables: netlists model
	rm -rf build/logic_tables
	SPICE_POOL=1 signoff sim signoff/bocca_dq.toml model -j 1 --corner tt --out build/logic_tables
	PYTHONPATH=. python3 benches/model/case_tables.py build/logic_tables
