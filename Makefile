# DAHL build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists rtl test sim loop crossed mismatch clean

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

# OUTSIDE CI
# Each block's shortest bench once at every crossed corner, and loop_dc at 30 seeds at typ. Every
# run's log is kept in build/, failures too.
CROSSED_BENCHES := int1_ac bias pd core_delay
CROSSED_CORNERS := ss_cold_high ff_hot_low ff_cold_low passives_slow passives_fast

crossed: all
	@mkdir -p build/crossed
	sed 's/^name = "dahl"/name = "crossed"/' signoff/dahl.toml > build/crossed.toml
	cat benches/crossed.toml >> build/crossed.toml
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim build/crossed.toml $$bench --corner $$corner --samples 0 \
	    > build/crossed/$$bench.$$corner.log 2>&1; \
	  tail -n 4 build/crossed/$$bench.$$corner.log; \
	done; done

mismatch: all
	@mkdir -p build/mismatch
	signoff sim signoff/dahl.toml loop_dc --corner typ --samples 30 --at vin_fs=0.5 \
	  > build/mismatch/loop_dc.log 2>&1; tail -n 40 build/mismatch/loop_dc.log

clean:
	rm -rf build
