# ============================================================================
# Makefile   build, sign-off and tests of the converter
# ============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/adc.toml
COSIM   := build/cosim/adc_ctrl
RTL     := rtl/adc_ctrl.sv benches/cosim/adc_ctrl_cosim.sv

.PHONY: all rtl convert test unit signoff sim clean

all: rtl

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
rtl: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s adc_ctrl_cosim -o $@ $(RTL)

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
signoff: rtl
	@echo "pending rows:"; cat signoff/pending
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; exit $${PIPESTATUS[0]}

# one bench at one corner while designing: make sim BENCH=ramp_inl CORNER=tt
CORNER ?= tt
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
