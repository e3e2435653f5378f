# ------------------------------------------------------------------------------
# Makefile  Build, simulate and test the SAR converter
# ------------------------------------------------------------------------------

CONFIG   := signoff/sar_adc8.toml
CONFIGS  := $(wildcard signoff/*.toml)
PYTHON   ?= python3
PACKAGES := numpy scipy pytest matplotlib

# An externally managed Python (a distribution's own) refuses these packages,
# so they then go into build/venv, which every later Python step, the benches'
# included, finds first on PATH.
VENV        := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
RTL      := rtl/sar_clock_gate.sv rtl/sar_control.sv rtl/sar_adc8_cosim.sv
COSIM    := build/logic/sar_adc8_cosim.so

.PHONY: all deps build logic netlists layout layout-picture sim test pytest signoff switch blocks crossings convergence model-compare datasheet-plots clean

all: build

deps:
	@mkdir -p build
	@if $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES) 2> build/pip.log; then \
	    :; \
	elif grep -q externally-managed build/pip.log; then \
	    echo "deps: $(PYTHON) is externally managed, installing into build/venv"; \
	    $(PYTHON) -m venv --system-site-packages $(VENV) \
	        && $(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check $(PACKAGES); \
	else \
	    cat build/pip.log >&2; exit 1; \
	fi

build: logic netlists layout

# ------------------------------------------------------------------------------
# Control logic for d_cosim
# ------------------------------------------------------------------------------
# vlnggen names its library after a .v file and drops the name of a .sv one,
# so it is renamed here. Verilator runs in a folder of its own.
logic: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/logic/vlnggen
	mkdir -p build/logic/vlnggen
	cp $(RTL) build/logic/vlnggen/
	cd build/logic/vlnggen && ngspice vlnggen -- --top-module sar_adc8_cosim \
	    $(notdir $(RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f build/logic/vlnggen/.so || { tail -20 build/logic/vlnggen/vlnggen.log; exit 1; }
	mv build/logic/vlnggen/.so $@

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------
netlists: spice/sar_cdac.spice

spice/sar_cdac.spice: tools/gen_cdac.py
	$(PYTHON) tools/gen_cdac.py $@

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------
# Every block drawn by a Magic script in layout/ lands in build/layout. Magic
# exits 0 after a Tcl error, so the GDS is removed first and must exist
# afterwards.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
	    || { tail -20 $*.log; exit 1; }
	test -f $@ || { grep -v '^   Generating' build/layout/$*.log | tail -20; exit 1; }

# The array is drawn from its wiring layers, the other blocks from their
# devices up.
layout-picture: layout
	@for cell in $(LAYOUTS); do \
	    case $$cell in sar_cdac) layers=wiring;; *) layers=devices;; esac; \
	    $(PYTHON_EXE) tools/plot_layout.py --layers $$layers \
	        build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------
sim: deps build
	signoff sim $(CONFIG) sine --corner typical
	$(PYTHON) -m adcmeas.sine_bench --frequency 437.5e3 --supply 1.8 --codes \
	    build/signoff/sar_adc8.sim.sine/spec/sine/typical

test: deps build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

# Sampling switch at slow, outside CI
switch: build
	signoff sim $(CONFIG) switch --corner slow

# Block benches that no row uses, at every corner, outside CI
BLOCK_BENCHES := comparator_cin vcm_start vcm_powerdown driver_settle driver_leakage switch

blocks: build
	@for bench in $(BLOCK_BENCHES); do \
	    for corner in typical slow fast; do \
	        signoff sim $(CONFIG) $$bench --corner $$corner --out build/signoff/blocks.$$bench.$$corner || exit 1; \
	    done; \
	done

# Converter benches at slow, at the CI tolerance and ten times tighter, outside CI
CONVERTER_BENCHES := sine levels wake wake_reset overrange powerdown

convergence: build
	@status=0; for bench in $(CONVERTER_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner slow --at tolerance=1e-4,1e-5 \
	        --samples 0 -j 2 --out build/signoff/convergence.$$bench || status=1; \
	done; exit $$status

# Model against transistors on the sine deck's 16 conversions at every
# corner, outside CI. The table has the columns corner, conversion,
# transistor and model.
COMPARE_CORNERS := typical slow fast
COMPARE_TABLE   := build/model_compare.txt

model-compare: build
	@status=0; for corner in $(COMPARE_CORNERS); do \
	    signoff sim $(CONFIG) model_compare --corner $$corner --samples 0 \
	        --out build/signoff/model_compare.$$corner || status=1; \
	done; test $$status = 0 && $(PYTHON) -m adcmeas.model_bench table $(COMPARE_TABLE) \
	    $(foreach corner,$(COMPARE_CORNERS),build/signoff/model_compare.$(corner)/spec/model_compare/$(corner)/model_compare.txt)

# Shortest bench of each block at the corner crossings, outside CI
CROSSINGS         := crossings/sar_adc8_crossings.toml
CROSSING_CORNERS  := ss_cold ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES  := comparator_decision comparator_noise vcm_loop vcm_start driver_settle driver_illegal switch

crossings: netlists layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        signoff sim $(CROSSINGS) $$bench --corner $$corner --out build/signoff/crossings.$$bench.$$corner || status=1; \
	    done; \
	done; exit $$status

# Datasheet curves, outside CI. SIGNOFF_RUN is a signoff output that holds
# the wake, powerdown and model_sine runs, such as that of a whole sign-off,
# and RUN_NAME names it in the captions. Without SIGNOFF_RUN each of the three
# benches is run once here. The agreement curve reads make model-compare's table.
PARTS           ?= wake powerdown spectrum linearity agreement
SIGNOFF_RUN     ?=
RUN_NAME        ?=
AGREEMENT_TABLE ?= $(COMPARE_TABLE)
AGREEMENT_NAME  ?=

datasheet-plots: deps build
	$(PYTHON) tools/plot_datasheet.py --parts $(PARTS) --agreement $(AGREEMENT_TABLE) \
	    $(if $(SIGNOFF_RUN),--run $(SIGNOFF_RUN)) $(if $(RUN_NAME),--run-name "$(RUN_NAME)") \
	    $(if $(AGREEMENT_NAME),--agreement-name "$(AGREEMENT_NAME)")

clean:
	rm -rf build
