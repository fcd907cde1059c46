# ------------------------------------------------------------------------------------------------
# Makefile                   netlists, benches, tests and sign-off
# ------------------------------------------------------------------------------------------------

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM    := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
XHOME     := $(CURDIR)/build/xschem/home
CONFIG    := signoff/uwbtx.toml

LEAVES    := pwrgate clkdiv shaper shunt peakdet
NETLISTS  := $(LEAVES:%=cells/%.spice)

.PHONY: all netlists vvp test signoff clean
all: netlists vvp

netlists: $(NETLISTS)

# Icarus images for d_cosim: the sequencer, and each bench's sequencer and controller
# LATENCY: CLK rises from the one that samples PEN_IN to the one that fires the first pulse
LATENCY   := 2
BENCH_V   := benches/bench_top.v benches/ctrl.v rtl/seq.sv
IMAGE      = iverilog -g2012 -s bench_top -Pbench_top.LATENCY=$(LATENCY) $(1) -o $@ $(BENCH_V)
VVP := build/vvp/seq.vvp $(addprefix build/vvp/bench_,$(addsuffix .vvp,pulse pulse_400 energy wake rate_step det sleep))
vvp: $(VVP)
build/vvp/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<
build/vvp/bench_pulse.vvp: $(BENCH_V) Makefile
	@mkdir -p $(@D)
	$(call IMAGE,-Pbench_top.NBITS=8 "-Pbench_top.PATTERN=64'b10110010" -Pbench_top.RATIO=8 -Pbench_top.START=9)
build/vvp/bench_pulse_400.vvp: $(BENCH_V) Makefile
	@mkdir -p $(@D)
	$(call IMAGE,-Pbench_top.NBITS=16 "-Pbench_top.PATTERN=64'b1011001110001011" -Pbench_top.SET_RATE=3 \
	    -Pbench_top.RATIO=1 -Pbench_top.START=9)
build/vvp/bench_energy.vvp: $(BENCH_V) Makefile
	@mkdir -p $(@D)
	$(call IMAGE,-Pbench_top.NBITS=40 "-Pbench_top.PATTERN=64'b1011001011100010110100111001001011011000" \
	    -Pbench_top.SET_RATE=3 -Pbench_top.RATIO=1 -Pbench_top.START=9)
build/vvp/bench_wake.vvp: $(BENCH_V) Makefile
	@mkdir -p $(@D)
	$(call IMAGE,-Pbench_top.NBITS=0 -Pbench_top.RATIO=8 -Pbench_top.START=1)
build/vvp/bench_rate_step.vvp: $(BENCH_V) Makefile
	@mkdir -p $(@D)
	$(call IMAGE,-Pbench_top.SET_RATE=3 -Pbench_top.RATIO=1 -Pbench_top.START=9 -Pbench_top.STEP_AT=20 \
	    -Pbench_top.STEP_RATE=0)
build/vvp/bench_det.vvp: $(BENCH_V) Makefile
	@mkdir -p $(@D)
	$(call IMAGE,"-Pbench_top.PATTERN=64'b0")
build/vvp/bench_sleep.vvp: $(BENCH_V) Makefile
	@mkdir -p $(@D)
	$(call IMAGE,-Pbench_top.SET_RATE=3)

# Each leaf's netlist comes from its xschem schematic; the header says so. A failed run leaves none.
cells/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(XHOME)/.xschem build/xschem
	@rm -f build/xschem/$*.spice
	PDK=ihp-sg13g2 HOME=$(XHOME) $(XSCHEM) -o build/xschem $<
	@test -s build/xschem/$*.spice || { rm -f $@; echo "xschem wrote no netlist for $*"; exit 1; }
	@{ echo "* GENERATED from xschem/$*.sch by 'make cells/$*.spice' (xschem -n -s -q -x); do not edit."; \
	   grep -v '^\*\* sch_path:' build/xschem/$*.spice; } > $@.tmp && mv $@.tmp $@

# each bench at the typical corner, while designing
BENCHES := pulse pulse_400 energy wake wake_warm sleep det rate_step
.PHONY: $(BENCHES)
$(BENCHES): netlists vvp
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# the README's plot of the pulse at tt (matplotlib), from the pulse bench's table
.PHONY: plots
plots: pulse
	python3 scripts/plot_pulse.py build/signoff/uwbtx.sim.pulse/spec/pulse/tt/pulse_ant.txt \
	    10110010 doc/pulse_tt.png "pulse bench at tt, drawn by scripts/plot_pulse.py"

# each leaf's block bench at the typical corner (benches/blocks.toml, no rows)
BLOCKS := blk_pwrgate blk_clkdiv blk_shaper blk_shunt blk_peakdet
.PHONY: $(BLOCKS)
$(BLOCKS): netlists
	signoff sim benches/blocks.toml $@ --corner tt

# the measurement code's tests
test:
	tclsh tests/test_pulsemeas.tcl

# the whole sign-off (only its last line SIGNOFF PASS is a sign-off)
signoff: netlists vvp
	signoff run $(CONFIG)

clean:
	rm -rf build
