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
# Drawn ramp generator
# ----------------------------------------------------------------------------
PYTHON_EXE ?= /opt/eda/bin/python3
GDS := build/gds/ramp_gen.gds

gds: $(GDS)

$(GDS): layout/ramp_gen.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/ramp_gen.py

# picture of the layout for the documents, committed
png: gds
	$(PYTHON_EXE) layout/render.py

# ----------------------------------------------------------------------------
# Main job: one conversion run at the typical corner
# ----------------------------------------------------------------------------
convert: rtl
	signoff sim $(CONFIG) adc_convert --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# SIGNOFF OPEN exits 0 with every miss on the pending list; FAIL and ERROR do not
signoff: rtl gds
	@echo "pending rows:"; cat signoff/pending
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    name=$$(basename $$config .toml); \
	    signoff run $$config 2>&1 | tee build/signoff_$$name.log; \
	    test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=ramp_inl CORNER=tt
CORNER ?= tt
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# process and supply crossings outside CI, recorded in runs/crossings.md
CROSSINGS        := ff_hot_1v7,ss_cold_lowrc,ff_hot_highrc,ss_hot_1v7,ff_cold_1v9
CROSSING_BENCHES := bias_startup wakeup vi_loop ramp_inl th_droop comparator_range comparator_noise

crossings: rtl gds
	signoff sim runs/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j 2 --out build/crossings

clean:
	rm -rf build spec
