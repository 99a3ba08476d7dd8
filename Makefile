# Cocado build targets

LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC := rtl/cocado_logic.sv

.PHONY: all packages model logic logic-bench logic-gates netlist flow flow-bench layout layout-plot extract test check sndr crossed count clean mismatch
.SECONDARY:

all: packages logic netlist flow extract

# Python packages of the scripts, the model and the tests, once for each clone
packages: build/packages.done

build/packages.done: requirements.txt
	mkdir -p build
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# drawn blocks, each from its own script and the kit's PCells
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := mdac_ug clockgen bias ladder fa_dummy

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/rows.py $(wildcard cells/*.spice)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/$*.py

# pictures for the datasheet, committed
layout-plot: $(DRAWN:%=build/gds/%.gds) layout/render.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/render.py

# Magic's extraction, with each device's fingers merged for simulation
extract: $(DRAWN:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/gds/%.gds scripts/merge_fingers.py
	signoff extract -D merged= --out build/signoff/extract-$* signoff/$*.toml $*
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@

# RTL for ngspice's d_cosim
logic: build/cocado_logic.vvp

build/cocado_logic.vvp: $(LOGIC) rtl/cocado_cosim.sv
	mkdir -p build
	iverilog -g2012 -s cocado_cosim -o $@ $^

# self-checking bench and reset test, Icarus
logic-bench: build/cocado_logic_tb.vvp
	vvp -n $<

build/cocado_logic_tb.vvp: $(LOGIC) rtl/cocado_logic_tb.sv
	mkdir -p build
	iverilog -g2012 -s cocado_logic_tb -o $@ $^

# the same bench on the synthesised netlist. Icarus can't parse the kit's specify blocks, so they
# are stripped and each cell's delayed inputs become its pins.
logic-gates: build/cocado_logic_gates_tb.vvp
	vvp -n $<

build/sg13g2_stdcell_functional.v: $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
	mkdir -p build
	sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' -e 's/delayed_//g' $< > $@

build/cocado_logic_gates_tb.vvp: $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
  build/sg13g2_stdcell_functional.v build/cocado_logic_syn.v rtl/cocado_logic_tb.sv
	iverilog -g2012 -DGATE_LEVEL -s cocado_logic_tb -o $@ $^

build/cocado_logic_syn.v: build/cocado_logic.json

# Yosys netlist for the gate-level bench; abc hangs under a long TMPDIR. opt_merge after dfflibmap
# and abc leaves one clock inverter for all falling-edge flip-flops instead of one each.
build/cocado_logic.json: $(LOGIC) Makefile
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/cocado_logic_yosys.log -p "read_slang $<; \
	  synth -top cocado_logic -flatten; \
	  dfflibmap -liberty $(LIBERTY); \
	  opt_merge; \
	  abc -liberty $(LIBERTY); \
	  opt_merge; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  tee -o build/cocado_logic_stat.txt stat -liberty $(LIBERTY); \
	  write_verilog -noattr build/cocado_logic_syn.v; \
	  write_json $@"

# placed and routed logic, the kit's stock OpenROAD flow with products under build/flow
# Any change of the sources starts the flow afresh, because ORFS tracks neither its configuration
# nor the SDC after synthesis.
FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= 2
FLOW_SOURCES := $(LOGIC) flow/config.mk flow/cocado_logic.sdc flow/make_tracks.tcl flow/fastroute.tcl \
  flow/fill.tcl
FLOW_RESULTS := build/flow/results/ihp-sg13g2/cocado_logic/base
FLOW_REPORTS := build/flow/reports/ihp-sg13g2/cocado_logic/base
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
STA = FLOW_RESULTS=$(FLOW_RESULTS) FLOW_SDC=flow/cocado_logic.sdc openroad -exit -no_init -threads 1

flow: build/flow/flow.done

build/flow/flow.done: $(FLOW_SOURCES)
	rm -rf build/flow
	mkdir -p build/flow
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk NUM_CORES=$(FLOW_CORES) \
	  finish > build/flow/flow.log 2>&1 || { tail -n 30 build/flow/flow.log >&2; exit 1; }
	touch $@

# The bench prints only the parser's figures, so every tool's output goes to a report.
flow-bench: build/flow/flow.done scripts/flow_figures.py
	FLOW_LIBERTY=$(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib $(STA) flow/timing.tcl \
	  > build/flow/timing_slow.rpt 2>&1
	FLOW_LIBERTY=$(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib $(STA) flow/timing.tcl \
	  > build/flow/timing_fast.rpt 2>&1
	CLKD_PERIOD_NS=25 FLOW_LIBERTY=$(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib $(STA) \
	  flow/timing.tcl > build/flow/timing_stretch.rpt 2>&1
	$(STA) flow/summary.tcl > build/flow/summary.rpt 2>&1
	python3 scripts/flow_figures.py --slow build/flow/timing_slow.rpt \
	  --fast build/flow/timing_fast.rpt --stretch build/flow/timing_stretch.rpt \
	  --drc $(FLOW_REPORTS)/5_route_drc.rpt --summary build/flow/summary.rpt

# kit-cell netlist of the routed logic for the pd bench, fill cells included
netlist: build/cocado_logic_cells.spice

build/flow/cocado_logic_routed.v: build/flow/flow.done flow/netlist.tcl
	FLOW_NETLIST=$@ $(STA) flow/netlist.tcl > build/flow/netlist.log 2>&1

build/flow/cocado_logic_routed.json: build/flow/cocado_logic_routed.v
	yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $<; hierarchy -top cocado_logic; \
	  write_json $@"

build/cocado_logic_cells.spice: build/flow/cocado_logic_routed.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(CELLS_SPICE) $@

test: packages
	python3 -m pytest -q tests

# the project's test command: unit tests, then the whole sign-off of every configuration
CONFIGS := clockgen bias ladder fa_dummy mdac_ug cocado

check: all
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

# main job: typical SNDR of the whole converter, spectrum in doc/plots
sndr: packages logic extract
	signoff sim signoff/cocado.toml sndr --corner tt
	mkdir -p doc/plots
	cp build/signoff/cocado.sim.sndr/spec/sndr/tt/sndr_spectrum.png doc/plots/sndr_spectrum_tt.png

# the whole converter with every device's mismatch, woken by PD, outside the CI pass (its two
# draws would take the pass over its CPU gate)
mismatch: packages logic extract
	signoff run signoff/mismatch.toml

# the model at typical, its spectrum, DNL and INL and the stage-1 residue transfer in doc/plots
MODEL_RUN := build/signoff/cocado.sim.model/spec/model/tt

model: packages logic extract
	signoff sim signoff/cocado.toml model --corner tt
	mkdir -p doc/plots
	cp $(MODEL_RUN)/model_spectrum.png $(MODEL_RUN)/model_dnl_inl.png $(MODEL_RUN)/stage1_residue.png doc/plots/

# block benches at the crossed corners, outside CI
CROSSED_BENCHES := ota_ac switch ladder ladder_kick offset clockgen cmfb_start residue pm

crossed: all
	signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner ff_low,ff_wcs,ss_bcs --samples 3

# MOSFETs of the analog part
count:
	python3 scripts/mosfet_count.py cocado_core cells/*.spice

clean:
	rm -f build/cocado_logic.vvp build/cocado_logic_tb.vvp build/cocado_logic.json \
	  build/cocado_logic_gates_tb.vvp build/sg13g2_stdcell_functional.v \
	  build/cocado_logic_syn.v build/cocado_logic_cells.spice build/cocado_logic_stat.txt \
	  build/cocado_logic_yosys.log
	rm -rf build/flow
