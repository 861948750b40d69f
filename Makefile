CONFIG := signoff/devwakereceiver.toml
LONG_CONFIG := long/devwakereceiver.toml
CORNER ?= typ
CORNERS := typ slow fast
BUILD := build/rtl
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

LOGIC_RTL := rtl/wur_sequencer.sv rtl/wur_correlator.sv rtl/wur_logic.sv
COSIM_RTL := $(LOGIC_RTL) rtl/wur_logic_cosim.sv

.PHONY: all chain address chain-long sequencer-wake step-response mismatch check test rtl synth layout extract predict predict-packet datasheet clean

all: rtl synth

# TOOL AND KIT CHECKS
need_tool = @command -v $(1) >/dev/null || { echo "make $@: $(1) is not installed or not on PATH" >&2; exit 1; }
need_kit = @test -n "$(PDK_ROOT)" || { echo "make $@: PDK_ROOT is not set" >&2; exit 1; }; \
	test -f $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib -a -f $(STDCELL)/spice/sg13g2_stdcell.spice || \
	{ echo "make $@: no IHP SG13G2 standard cells under $(STDCELL)" >&2; exit 1; }
# ngspice lowercases every deck line, d_cosim's image path with it, so in a checkout whose path
# has capitals Icarus finds no image and the sequencer runs with no ports.
need_lowercase_path = @case "$(CURDIR)" in *[A-Z]*) echo "make $@: the checkout path $(CURDIR) has capital \
	letters, which ngspice lowercases in the d_cosim image path; check out under a lowercase path" >&2; exit 1;; esac
need_corner = @case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	*) echo "make $@: unknown corner '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 2;; esac

# RECEIVER RUNS
chain: rtl layout
	$(need_corner)
	$(call need_tool,signoff)
	signoff sim $(CONFIG) chain --corner $(CORNER)

address: rtl layout
	$(need_corner)
	$(call need_tool,signoff)
	signoff sim $(CONFIG) chain_address --corner $(CORNER)

# LONG RECORDS
# Outside CI, from a configuration that includes the models one; results go into the README.
chain-long: rtl layout
	$(need_corner)
	$(call need_tool,signoff)
	signoff sim $(LONG_CONFIG) chain_long --corner $(CORNER) --out build/signoff/chain-long-$(CORNER)

sequencer-wake: synth
	$(need_corner)
	$(call need_tool,signoff)
	signoff sim $(LONG_CONFIG) sequencer_wake --corner $(CORNER) --out build/signoff/sequencer-wake-$(CORNER)

# The correlator bench reads tests/cases/step_response_$(CORNER).csv, which this rewrites.
STEP_RUN = build/signoff/step-response-$(CORNER)
step-response: rtl layout
	$(need_corner)
	$(call need_tool,signoff)
	signoff sim $(LONG_CONFIG) step_response --corner $(CORNER) --out $(STEP_RUN)
	python3 benches/correlator/record_response.py $(STEP_RUN)/spec/step_response/$(CORNER)/step_response.dat \
		tests/cases/step_response_$(CORNER).csv --corner $(CORNER) --netlist extracted

mismatch: rtl layout
	$(need_corner)
	$(call need_tool,signoff)
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples 30

# CORNER CROSSINGS
# Outside CI, which runs every configuration in signoff/ whole; results go to Corner crossings.
.PHONY: crossings
CROSSINGS := ff_lv_hot,ss_lv_hot,ff_hv_cold,ss_bcs_cold,ff_wcs_hot
CROSSING_BENCHES := bias detector amplifier stability threshold comparator noise seqsupply standby
CROSSINGS_OUT ?= build/signoff/crossings
JOBS ?= 2

# The printed figures also go to $(CROSSINGS_OUT).log, beside signoff's own table of rows.
crossings: rtl synth layout
	$(call need_tool,signoff)
	mkdir -p $(dir $(CROSSINGS_OUT))
	signoff sim crossings/devwakereceiver.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		-j $(JOBS) --out $(CROSSINGS_OUT) > $(CROSSINGS_OUT).log 2>&1; \
		status=$$?; cat $(CROSSINGS_OUT).log; exit $$status

# STOCK OPENROAD FLOW
.PHONY: flow

flow:
	$(call need_tool,openroad)
	$(call need_tool,yosys)
	flow/run_flow.sh

# TESTS AND SIGN-OFF
test:
	$(call need_tool,python3)
	python3 -m pytest -q tests

# Signoff takes every core. The chain and model commands run two ngspice processes each, so for
# their first minutes a run or two more than the cores share them.
SIGNOFF_JOBS ?= $(shell nproc)

check: rtl synth layout test
	$(call need_tool,signoff)
	signoff run signoff/wur_fgamp.toml -j $(SIGNOFF_JOBS)
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS)

# DRAWN CORE
PYTHON_EXE ?= python3
CORE_GDS := build/layout/wur_fgamp.gds
CORE_WELLS := build/layout/wur_fgamp_wells.inc
KLAYOUT_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(CORE_GDS) $(CORE_WELLS)

# the well junction estimate that the benches include is written beside the GDS
$(CORE_GDS) $(CORE_WELLS) &: layout/wur_fgamp.py layout/wells.py
	@test -n "$(PDK_ROOT)" || { echo "make $@: PDK_ROOT is not set" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "make $@: $(PYTHON_EXE) has no klayout module" >&2; exit 1; }
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(PYTHON_EXE) layout/wur_fgamp.py $(CORE_GDS)

extract: $(CORE_GDS)
	$(need_corner)
	$(call need_tool,signoff)
	signoff extract signoff/wur_fgamp.toml wur_fgamp --out build/signoff/extract
	signoff sim $(CONFIG) offset drift --corner $(CORNER) --out build/signoff/extract-$(CORNER)

# MODEL
# The model's parameters come from fresh runs of the block benches at CORNER, in a few minutes.
predict:
	$(need_corner)
	@python3 -c 'import math, sys; sys.exit(not math.isfinite(float(sys.argv[1])))' '$(PIN)' 2>/dev/null || \
		{ echo "make $@: PIN '$(PIN)' is not a number of dBm; use for example PIN=-44" >&2; exit 2; }
	$(call need_tool,signoff)
	$(MAKE) --no-print-directory rtl layout
	python3 model/predict.py --pin=$(PIN) --corner $(CORNER) $(PACKET_OPTIONS)

# The same figures from the value table that the datasheet reads, without simulating.
predict-packet:
	$(need_corner)
	@python3 -c 'import math, sys; sys.exit(not math.isfinite(float(sys.argv[1])))' '$(PIN)' 2>/dev/null || \
		{ echo "make $@: PIN '$(PIN)' is not a number of dBm; use for example PIN=-44" >&2; exit 2; }
	python3 model/predict.py --pin=$(PIN) --corner $(CORNER) --values $(DATASHEET_VALUES) $(PACKET_OPTIONS)

PACKET_OPTIONS = $(if $(ADDRESS),--address $(ADDRESS)) $(if $(PERIOD),--period $(PERIOD))

# DATASHEET
# doc/values/ holds copies of the value tables of the last sign-off runs; make values renews them
# after make check.
RUN_VALUES := build/signoff/devwakereceiver/spec/values.csv
CORE_RUN_VALUES := build/signoff/wur_fgamp/spec/values.csv
DATASHEET_OUT ?= doc
DATASHEET_VALUES ?= doc/values/devwakereceiver.csv
DATASHEET_CORE_VALUES ?= doc/values/wur_fgamp.csv

.PHONY: values

datasheet:
	$(call need_tool,python3)
	@python3 -c "import matplotlib" 2>/dev/null || { echo "make $@: python3 has no matplotlib" >&2; exit 1; }
	python3 doc/datasheet.py --values $(DATASHEET_VALUES) --core-values $(DATASHEET_CORE_VALUES) \
		--out $(DATASHEET_OUT)

values:
	@test -f $(RUN_VALUES) -a -f $(CORE_RUN_VALUES) || \
		{ echo "make $@: no value tables under build/signoff; run make check first" >&2; exit 1; }
	mkdir -p doc/values
	{ echo "# copied from $(RUN_VALUES) by make values"; cat $(RUN_VALUES); } > doc/values/devwakereceiver.csv
	{ echo "# copied from $(CORE_RUN_VALUES) by make values"; cat $(CORE_RUN_VALUES); } > doc/values/wur_fgamp.csv

# COSIM IMAGE
$(BUILD):
	mkdir -p $@

rtl: $(BUILD)/wur_logic.vvp

$(BUILD)/wur_logic.vvp: $(COSIM_RTL) | $(BUILD)
	$(need_lowercase_path)
	$(call need_tool,iverilog)
	iverilog -g2012 -Wall -s wur_logic_cosim -o $@ $(COSIM_RTL)

# KIT-CELL NETLIST
# The Yosys script cannot read PDK_ROOT, so it reaches the kit through a link.
synth: $(BUILD)/wur_logic_cells.sp

$(BUILD)/wur_logic_cells.v: $(LOGIC_RTL) flow/synth_logic.ys | $(BUILD)
	$(call need_tool,yosys)
	$(need_kit)
	ln -sfn $(STDCELL) $(BUILD)/stdcell
	yosys -q -l $(BUILD)/synth_logic.log flow/synth_logic.ys
	@grep -E "cells|sg13g2_" $(BUILD)/wur_logic_cells.stat

$(BUILD)/wur_logic_cells.sp: $(BUILD)/wur_logic_cells.v flow/verilog_to_spice.py
	$(call need_tool,python3)
	$(need_kit)
	python3 flow/verilog_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

clean:
	rm -rf build
