# dialtune build and runs

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := dialtune_buffer dialtune_driver dialtune_switch dialtune_bank dialtune_detector
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
PYTHON_EXE ?= python3

.PHONY: all deps netlists logic logic-bench logic-reset logic-flow layout pictures test amp sweep crossings \
  model-records datasheet signoff clean

all: netlists logic layout

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $(@F) $<
	@test -s $@

# LAYOUT
# Each script runs in build/layout and writes its cell there as GDS.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@ $(@D)/$*.mag
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< >$*.log 2>&1 </dev/null
	@test -s $@

pictures: $(LAYOUTS)
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/$$cell.png; done

# LOGIC
LOGIC_RTL := rtl/dialtune_cal_cosim.sv rtl/dialtune_cal.sv

logic: build/logic/dialtune_cal.vvp

build/logic/dialtune_cal.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s dialtune_cal_cosim -o $@ $(LOGIC_RTL)

logic-bench:
	signoff sim signoff/dialtune.toml logic_bench --corner typical

logic-reset:
	signoff sim signoff/dialtune.toml logic_reset --corner typical

logic-flow:
	signoff sim signoff/dialtune.toml logic_flow --corner typical

# PYTHON
deps:
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# CHECKS
test: deps
	python3 -m pytest -q tests

amp: deps all
	signoff sim signoff/dialtune.toml amp --corner typical --samples 0 --at vdd=0.8

CORNER ?= typical
CROSSINGS := fast_hot_low slow_bcs fast_wcs split_slow_cold split_fast_hot
BLOCK_BENCHES := driver buffer_loop buffer_startup switch_ron bank_step detector_polarity detector_timing amp

sweep: deps all
	signoff sim benches/crossings.toml code_sweep --corner $(CORNER) --samples 0 \
	  --out build/signoff/sweep_$(CORNER)

# Every crossing is run even when one misses a row, and the target fails at the end.
crossings: deps all
	status=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(BLOCK_BENCHES) --corner $$corner --samples 0 \
	    --out build/signoff/crossing_$$corner -j 4 || status=1; \
	done; exit $$status

# MODEL RECORDS AND DATASHEET
# The records run the model bench on a finer supply and temperature grid, one corner a process.
# Run them with make -j3 model-records.
RECORD_CORNERS := typical slow_hot fast_cold

model-records: $(RECORD_CORNERS:%=model-record-%)

model-record-%: deps all
	MODEL_RECORDS=1 signoff sim signoff/dialtune.toml model --corner $* --out build/signoff/model_$*

# The tables and curves come from a whole sign-off run (make signoff, or .ci/run) and the records.
SIGNOFF_RUN ?= build/signoff/dialtune

datasheet:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 -m dialtune.datasheet --signoff $(SIGNOFF_RUN) --records build/signoff

signoff: deps all
	signoff run signoff/dialtune.toml

clean:
	rm -rf build
