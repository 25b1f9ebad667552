# ============================================================================
# Makefile   build, sign-off and tests of the converter
# ============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/adc.toml
COSIM   := build/cosim/adc_ctrl
RTL     := rtl/adc_ctrl.sv benches/cosim/adc_ctrl_cosim.sv

.PHONY: all rtl gds png convert test unit signoff sim crossings clean

all: rtl gds

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
rtl: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s adc_ctrl_cosim -o $@ $(RTL)

# ----------------------------------------------------------------------------
# Drawn blocks: one script a block, all drawing the kit devices of layout/kit.py
# ----------------------------------------------------------------------------
PYTHON_EXE ?= /opt/eda/bin/python3
BLOCKS := ramp_gen comparator track_hold ladder bias
GDS    := $(BLOCKS:%=build/gds/%.gds)

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/$*.py

# pictures of the layouts for the documents, committed
png: gds
	$(PYTHON_EXE) layout/render.py $(BLOCKS)

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
.PHONY: model model_benches

MODEL         := build/model/adc_model.vvp
MODEL_SOURCES := model/adc_model_tb.sv model/adc_model.sv rtl/adc_ctrl.sv
MODEL_BENCHES := model_agreement model_linearity model_sndr

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

# the three model benches at one corner: make model_benches CORNER=ss_cold
model_benches: rtl gds
	signoff sim $(CONFIG) $(MODEL_BENCHES) --corner $(CORNER) --samples 0 -j 2

# ----------------------------------------------------------------------------
# Main job: one conversion run at the typical corner
# ----------------------------------------------------------------------------
convert: rtl gds
	signoff sim $(CONFIG) adc_convert --corner tt

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
.PHONY: logic_bench logic_reset

LOGIC_BENCH := rtl/adc_ctrl.sv model/adc_model.sv tb/adc_ctrl_tb.sv
LOGIC_RESET := rtl/adc_ctrl.sv tb/adc_ctrl_reset_tb.sv

logic_bench:
	@bash tb/run.sh adc_ctrl_tb failures $(LOGIC_BENCH)

logic_reset:
	@bash tb/run.sh adc_ctrl_reset_tb unknown_outputs $(LOGIC_RESET)

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
.PHONY: flow

# controller through the OpenROAD flow into build/flow, with its figures
flow:
	@bash flow/run.sh

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# SIGNOFF OPEN exits 0 with every miss on the pending list; FAIL and ERROR do not.
# The configurations run side by side, because the short ramp_gen.toml would
# otherwise wait for the planted faults of adc.toml, which leave most cores idle.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl gds
	@echo "pending rows:"; cat signoff/pending
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    (signoff run $$config > build/signoff_$$name.log 2>&1; \
	     echo $$? > build/signoff_$$name.status) & \
	done; wait
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/signoff_$$name.log; \
	    test "$$(cat build/signoff_$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

# one bench at one corner while designing: make sim BENCH=ramp_inl CORNER=tt
CORNER ?= tt
sim: rtl gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# process and supply crossings outside CI, recorded in runs/crossings.md
CROSSINGS        := ff_hot_1v7,ss_cold_lowrc,ff_hot_highrc,ss_hot_1v7,ff_cold_1v9
CROSSING_BENCHES := bias_startup wakeup vi_loop ramp_inl th_droop comparator_range comparator_noise

crossings: rtl gds
	signoff sim runs/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j 2 --out build/crossings

clean:
	rm -rf build spec

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
# Typical curves of doc/img from the tt runs of a whole sign-off run. They need
# matplotlib, which CI neither installs nor runs (pip install matplotlib).
# Another run, into another folder:
#   make plots SPEC=/path/to/build/signoff/adc/spec IMAGES=/tmp/plots
.PHONY: plots
SPEC   ?= build/signoff/adc/spec
IMAGES ?= doc/img

plots:
	$(PYTHON) tools/plot_curves.py ramp     $(SPEC)/ramp_inl/tt        --folder $(IMAGES)
	$(PYTHON) tools/plot_curves.py wakeup   $(SPEC)/wakeup/tt          --folder $(IMAGES)
	$(PYTHON) tools/plot_curves.py transfer $(SPEC)/model_linearity/tt --folder $(IMAGES)
	$(PYTHON) tools/plot_curves.py dnl      $(SPEC)/model_linearity/tt --folder $(IMAGES)
	$(PYTHON) tools/plot_curves.py spectrum $(SPEC)/model_sndr/tt      --folder $(IMAGES)
	$(PYTHON) tools/plot_curves.py power    $(SPEC)/macro_power/tt     --folder $(IMAGES)

# ----------------------------------------------------------------------------
# Macro power
# ----------------------------------------------------------------------------
.PHONY: macro_power

# analog blocks, buffers and routed controller at tt, with the flow run inside
macro_power: rtl gds
	signoff sim $(CONFIG) macro_power --corner tt
