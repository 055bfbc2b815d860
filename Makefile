# DECAL: simulation, tests and sign-off
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# the drawn phase detector, checked in its own analog configuration
DRAWN_CONFIG := signoff/drawn/pd.toml
CORNER ?= tt

# one signoff run a core; the whole-circuit rows come first in the limits, so the longest runs start first
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all install logic sim test pytest rtl-test signoff tables blocks budget crossed mismatch-corners dtc-sweep cputime clean layout drawn

all: sim

# tools and Python packages
build/.apt:
	@mkdir -p build
	if command -v apt-get >/dev/null && [ "$$(id -u)" = 0 ]; then \
	  apt-get update -qq && apt-get install -y -qq --no-install-recommends patch rsync >/dev/null; fi
	@for tool in ngspice iverilog vvp yosys openroad klayout netgen signoff patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@touch $@

$(VENV)/.done: pyproject.toml build/.apt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e ".[test]"
	@touch $@

install: $(VENV)/.done

# search logic: Icarus image for d_cosim, and the routed netlist of the OpenROAD flow (gates for
# the reset test, standard cells in SPICE for the power-down bench)
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v
LOGIC_SRC := rtl/decal_search.sv

export FLOW_HOME ?= /opt/orfs/flow
FLOW_SRC := $(wildcard flow/*)

logic: build/logic/decal_search.vvp build/logic/decal_search.spice build/logic/flow/decal_search.v

build/logic/decal_search.vvp: $(LOGIC_SRC) build/.apt
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s decal_search $(LOGIC_SRC) $(CELL_MODELS) 2> build/logic/iverilog.log \
	  || { cat build/logic/iverilog.log; exit 1; }

build/logic/decal_search_tb.vvp: $(LOGIC_SRC) rtl/tb/decal_search_tb.sv build/.apt
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s decal_search_tb $(LOGIC_SRC) rtl/tb/decal_search_tb.sv $(CELL_MODELS) \
	  2> build/logic/iverilog_tb.log || { cat build/logic/iverilog_tb.log; exit 1; }

build/logic/flow/decal_search.v build/logic/flow/decal_search.spice &: $(LOGIC_SRC) $(FLOW_SRC) build/.apt
	rm -rf build/logic/flow
	flow/flow.sh build/logic/flow

build/logic/decal_search.spice: build/logic/flow/decal_search.spice
	cp $< $@

# The main job: detection at the typical corner. signoff sim sends a command bench's stdout and
# stderr to the run's command.log and prints nothing until the run ends, so we follow that log
# to show the bench's progress lines as they come, and print signoff's summary after them.
SIM_RUN := build/signoff/decal.sim.detect/spec/detect/$(CORNER)
SIM_SUMMARY := build/signoff/decal.sim.detect.summary

sim: install logic
	@rm -rf build/signoff/decal.sim.detect $(SIM_SUMMARY)
	@mkdir -p build/signoff
	@tail -n +1 -F --pid=$$$$ $(SIM_RUN)/command.log 2>/dev/null & follower=$$!; \
	  trap 'kill $$follower 2>/dev/null || true' EXIT; \
	  echo "signoff sim signoff/decal.toml detect --corner $(CORNER) --samples 0"; \
	  status=0; \
	  signoff sim signoff/decal.toml detect --corner $(CORNER) --samples 0 > $(SIM_SUMMARY) 2>&1 || status=$$?; \
	  sleep 1; kill $$follower 2>/dev/null || true; \
	  cat $(SIM_SUMMARY); exit $$status
	@cat $(SIM_RUN)/detect_gamma.txt

# tests and sign-off
pytest: install
	$(PY) -m pytest -q

rtl-test: build/logic/decal_search_tb.vvp
	vvp -n $<

# The drawn pd's configuration runs beside the main one on two more workers, because its runs
# are short and would otherwise wait for the main configuration's planted faults. Its output
# follows the main configuration's.
DRAWN_LOG := build/signoff-drawn.log

signoff: install logic layout
	@mkdir -p build; status=0; \
	signoff run -j 2 $(DRAWN_CONFIG) > $(DRAWN_LOG) 2>&1 & drawn=$$!; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=$$?; \
	done; \
	wait $$drawn || status=$$?; \
	echo "== signoff run $(DRAWN_CONFIG)"; cat $(DRAWN_LOG); exit $$status

cputime: install
	$(PY) -m decal.cputime build/signoff

test: pytest rtl-test signoff cputime

# sizing tables and the DTC netlist, committed beside their generators
tables: install
	$(PY) -m decal.gmid
	$(PY) -m decal.delay
	$(PY) -m decal.dtc_netlist

# block benches without a row, at the corners their design-review tests name
BLOCK_RUNS := refnet_large:ss_cold refnet_large:ff_hot mixer_conduction:ss_cold mixer_conduction:tt \
	mixer_conduction:ff_cold gm_harmonic:ss_cold pd_settle:ss_hot pd_settle:tt pd_settle:ff_cold \
	comp_decide:tt comp_decide:ss_cold

blocks: install
	@for run in $(BLOCK_RUNS); do \
	  echo "== $${run%%:*} at $${run##*:}"; \
	  $(PY) -m decal.blocks $${run%%:*} --corner $${run##*:}; \
	done

# Crossed corners, outside CI: each block's shortest bench once at every corner of
# signoff/crossed/decal_crossed.toml, recorded in the design notes.
CROSSED := signoff/crossed/decal_crossed.toml
CROSSED_CORNERS := sf_cold_low,sf_cold_high,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_low
CROSSED_CORNERS := $(CROSSED_CORNERS),fs_hot_high,ff_hot_low,ss_cold_typ,ss_hot_typ,ff_cold_typ,ff_hot_typ
CROSSED_CORNERS := $(CROSSED_CORNERS),ss_hot_bcs,ff_cold_wcs
CROSSED_BENCHES := dtc pd_settle comp_decide stab startup mixer_conduction gm_harmonic

crossed: install logic
	@mkdir -p build/signoff; status=0; for bench in $(CROSSED_BENCHES); do \
	  signoff sim $(CROSSED) $$bench --corner $(CROSSED_CORNERS) --samples 0 -j 6 \
	    --out build/signoff/crossed-$$bench | tee build/signoff/crossed-$$bench.txt || status=1; \
	done; exit $$status

# detect under mismatch at the worst rppd corners, with the seeds of the tt samples
mismatch-corners: install logic
	signoff sim signoff/decal.toml detect --corner ss_hot,ff_cold --samples 4 -j 4 \
	  --out build/signoff/mismatch-corners

# The dtc bench at all 256 codes (codes=256 selects the full plan), outside CI, recorded in the
# design notes. About 10 CPU minutes a corner.
DTC_SWEEP_CORNERS ?= tt,ff_cold

dtc-sweep: install
	signoff sim signoff/decal.toml dtc --corner $(DTC_SWEEP_CORNERS) --samples 0 --at codes=256 -j 2 \
	  --out build/signoff/dtc-sweep

# the phasor budget of the detected error, per corner
budget: install
	$(PY) -m decal.phasor

# drawn phase detector
# The drawn cell is compared with a copy of its schematic without the estimated wire
# capacitors, which LVS can't match and which the extraction replaces.
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	@mkdir -p build/gds build/drawn doc/plots
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/draw.py -rd out=build/gds
	sed '/^Cw/d' spice/pd.spice > build/drawn/pd.spice

drawn: install layout
	signoff run -j 2 $(DRAWN_CONFIG)

clean:
	rm -rf build/signoff build/logic
