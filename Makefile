# DAHL build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists rtl test sim loop clean

all: netlists rtl build/wake_vce.spice

netlists: $(NETLISTS)

# LEAF CELLS
# Each cell is netlisted as a subcircuit; undo_type memory lets parallel runs share HOME.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem $(CURDIR)/$< > $*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# WAKE BENCH PROBES
WAKE_NETS := vcc vddd 0 vin_p vin_n clk_p clk_n dout_p dout_n bias_en core_en int_reset

build/wake_vce.spice: $(NETLISTS) spice/modulator.spice spice/core.spice measure/vce.py
	$(PYTHON) -m measure.vce probe --master dahl --instance xdut --nets "$(WAKE_NETS)" \
	  --output $@ spice/modulator.spice spice/core.spice $(NETLISTS)

# SEQUENCER
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# TESTS
test: all
	$(PYTHON) -m pytest -q tests

# MAIN JOB
loop: all
	signoff sim signoff/dahl.toml loop_dc --corner typ

clean:
	rm -rf build
