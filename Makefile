# pilotpulse uwbtx: netlists, benches, tests and sign-off.
# `make` builds the netlists; `make pulse` runs the pulse bench at the typical corner;
# `make test` runs the measurement tests; `make signoff` runs the whole sign-off.

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM    := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG    := signoff/uwbtx.toml

LEAVES    := pwrgate clkdiv shaper shunt peakdet
NETLISTS  := $(LEAVES:%=cells/%.spice)

.PHONY: all netlists vvp test signoff clean
all: netlists vvp

netlists: $(NETLISTS)

# The leaves' schematics are generated: xschem/gen/gen_<leaf>.py writes xschem/<leaf>.sch and .sym.
# Not part of `all`: the committed schematics are what the netlists come from.
.PHONY: schematics
schematics:
	for g in xschem/gen/gen_*.py; do python3 $$g || exit 1; done

# Icarus images for d_cosim: the sequencer, and the benches' pattern sources
VVP := build/vvp/seq.vvp build/vvp/patgen_pulse.vvp build/vvp/patgen_energy.vvp
vvp: $(VVP)
build/vvp/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<
build/vvp/patgen_pulse.vvp: benches/patgen.v
	@mkdir -p $(@D)
	iverilog -g2012 -DNBITS=16 "-DPATTERN=16'b1011001011100010" -o $@ $<
build/vvp/patgen_energy.vvp: benches/patgen.v
	@mkdir -p $(@D)
	iverilog -g2012 -DNBITS=48 "-DPATTERN=48'b101100101110001011010011100100101101100011101001" -o $@ $<

# Each leaf's netlist is generated from its xschem schematic; the header says so.
cells/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/xschem
	$(XSCHEM) -o build/xschem $<
	@{ echo "* GENERATED from xschem/$*.sch by 'make cells/$*.spice' (xschem -n -s -q -x); do not edit."; \
	   grep -v '^\*\* sch_path:' build/xschem/$*.spice; } > $@
	@test -s build/xschem/$*.spice

# each bench at the typical corner, while designing
BENCHES := pulse energy wake wake_warm sleep det
.PHONY: $(BENCHES)
$(BENCHES): netlists vvp
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# the README's plot of the pulse at tt (matplotlib), from the pulse bench's table
.PHONY: plots
plots: pulse
	python3 scripts/plot_pulse.py build/signoff/uwbtx.sim.pulse/spec/pulse/tt/pulse_ant.txt \
	    1011001011100010 doc/pulse_tt.png "pulse bench at tt, drawn by scripts/plot_pulse.py"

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
