BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy control scikit-rf cocotb matplotlib pytest
CORNERS := tt ss ff
TRAINING := build/training/libtraining.so
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache

.PHONY: setup training lane model logic flow flow-periods layout-png test signoff ci tables channel blocks pdcp-seeds crossed-corners logic-corners pulse-split margins clean

setup: $(VENV)/.done

$(VENV)/.done:
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	touch $@

training: $(TRAINING)

$(TRAINING): training/training.c training/training.h
	mkdir -p $(dir $@)
	gcc -std=c11 -O2 -Wall -Wextra -Werror -shared -fPIC -o $@ training/training.c -lm

lane: setup training
	$(PYTHON) benches/lane.py --corner tt --gain-corner tt --segments 6 --out build/lane/tt

model: setup training
	$(PYTHON) benches/model_bench.py --corner tt --out build/model/tt

logic: setup
	$(PYTHON) benches/logic_bench.py --out build/logic

# the logic through OpenROAD-flow-scripts and its routed timing, in build/flow
flow: setup
	$(PYTHON) benches/flow_bench.py --out build/flow

FLOW_HOME ?= /opt/orfs/flow

# the routed layout of make flow, or FLOW_RESULTS, timed at the slow library at other word periods in ps
FLOW_RESULTS ?= build/flow/work/results/asap7/cdr_logic/base
FLOW_PERIODS ?= 2000 1603 1585 1342
FLOW_PERIODS_OUT ?= build/flow/periods

flow-periods:
	mkdir -p $(FLOW_PERIODS_OUT)
	liberty="$$($(MAKE) --no-print-directory -s -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(abspath $(FLOW_PERIODS_OUT)) print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')"; \
	test -n "$$liberty" || { echo "the flow's configuration lists no slow Liberty files" >&2; exit 1; }; \
	for period in $(FLOW_PERIODS); do \
	  CDR_RESULTS=$(abspath $(FLOW_RESULTS)) CDR_LIBERTY="$$liberty" CDR_PERIOD=$$period \
	    openroad -exit -no_splash flow/timing_period.tcl > $(FLOW_PERIODS_OUT)/slow_$$period.log || exit 1; \
	done

# the routed layout's picture, from the GDS of make flow
FLOW_GDS := build/flow/work/results/asap7/cdr_logic/base/6_final.gds

$(FLOW_GDS):
	$(MAKE) flow

layout-png: $(FLOW_GDS)
	klayout -zz -r flow/layout_png.py -rd gds=$(FLOW_GDS) -rd layers=$(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp \
	  -rd png=doc/logic_layout.png

test: setup training
	$(PYTHON) -m pytest -q tests

signoff: setup training
	signoff run signoff/cahringcdr.toml

ci:
	bash .ci/run

tables: setup
	$(PYTHON) tables/generate.py

channel: setup
	$(PYTHON) channel/generate.py

# block benches behind the datasheet's block figures; the clock runs take the band and vctrl of each corner's lane
blocks: setup
	for corner in $(CORNERS); do \
	  $(PYTHON) benches/frontend.py ac --corner $$corner --out build/blocks/frontend_ac/$$corner && \
	  $(PYTHON) benches/frontend.py tran --corner $$corner --out build/blocks/frontend_tran/$$corner && \
	  $(PYTHON) benches/frontend.py bias --corner $$corner --out build/blocks/frontend_bias/$$corner && \
	  SIGNOFF_CORNER=$$corner $(PYTHON) benches/hogge.py latch --corner $$corner && \
	  SIGNOFF_CORNER=$$corner $(PYTHON) benches/hogge.py xor --corner $$corner && \
	  SIGNOFF_CORNER=$$corner $(PYTHON) benches/hogge.py converter --corner $$corner && \
	  $(PYTHON) benches/loop_filter.py --corner $$corner && \
	  $(PYTHON) benches/pump_cm.py --corner $$corner && \
	  $(PYTHON) benches/vco.py --corner $$corner --out build/blocks/vco/$$corner && \
	  signoff sim signoff/cahringcdr.toml pdcp --corner $$corner && \
	  signoff sim signoff/cahringcdr.toml divider --corner $$corner || exit 1; \
	done
	$(PYTHON) benches/demux_timing.py --corner tt --corner ss --corner ff
	$(PYTHON) benches/vco.py --corner tt --clocks 16,0.3407 --out build/blocks/clocks/tt
	$(PYTHON) benches/vco.py --corner ss --clocks 22,0.3302 --out build/blocks/clocks/ss
	$(PYTHON) benches/vco.py --corner ff --clocks 15,0.3640 --out build/blocks/clocks/ff

# the longer mismatch sweep of pdcp, 16 seeds at the six points, into doc/pdcp_seeds.md (about 200 CPU minutes)
pdcp-seeds: setup
	$(PYTHON) benches/pdcp_sweep.py --source "run by make pdcp-seeds at commit $$(git rev-parse --short HEAD)"

# every block's margins at tt, ss and ff with wire loads 1 and 2, and the lane at tt and ff with wire 2, into
# doc/margins.md (about 145 CPU minutes); CAHRINGCDR_JOBS sets the benches run at once
margins: setup training
	$(PYTHON) benches/margins.py --source "run by make margins at commit $$(git rev-parse --short HEAD)"

# the logic bench's corner inputs, from the model bench's characterisation at each corner (about 35 CPU minutes)
logic-corners: setup training
	for corner in $(CORNERS); do \
	  $(PYTHON) benches/model_bench.py --corner $$corner --out build/model/$$corner && \
	  $(PYTHON) tb/make_corners.py build/model/$$corner/characterise tests/cases/logic_$$corner.json || exit 1; \
	done

# block benches at the crossed corners, outside CI, into doc/crossed_corners.md (about 130 CPU minutes)
crossed-corners: setup
	$(PYTHON) benches/crossed_corners.py --out build/crossed $(if $(CROSSED_JOBS),--jobs $(CROSSED_JOBS))

# the characterisation's pulse runs side by side against the one run of every pulse, at tt (about 4 CPU minutes)
pulse-split: setup
	$(PYTHON) benches/pulse_split.py --corner tt --out build/pulse_split/tt

# the characterisation's pulse runs at tt on the 6 dB channel and on 9 and 12 dB channels generated into build/,
# sized from each channel's own delay, into doc/channel_reach.md
.PHONY: channel-reach
channel-reach: setup
	$(PYTHON) benches/channel_reach.py --corner tt --out build/channel_reach \
	  --source "run by make channel-reach at commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf build
