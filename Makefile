# ------------------------------------------------------------------------------------------------
# Makefile                   netlists, benches, tests and sign-off
# ------------------------------------------------------------------------------------------------

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM    := xschem --rcfile $(XSCHEMRC) -n -s -q -x \
             --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
XHOME     := $(CURDIR)/build/xschem/home
CONFIG    := signoff/uwbtx.toml

LEAVES    := pwrgate clkdiv shaper shunt peakdet
NETLISTS  := $(LEAVES:%=cells/%.spice)

.PHONY: all netlists vvp test rules signoff clean
all: netlists vvp

netlists: $(NETLISTS)

# Icarus images for d_cosim: the sequencer, and each bench's sequencer and controller
# LATENCY: CLK rises from the one that samples PEN_IN to the one that fires the first pulse
LATENCY   := 1
BENCH_V   := benches/bench_top.v benches/ctrl.v rtl/seq.sv
IMAGE      = iverilog -g2012 -s bench_top -Pbench_top.LATENCY=$(LATENCY) $(1) -o $@ $(BENCH_V)
VVP := build/vvp/seq.vvp $(addprefix build/vvp/bench_,$(addsuffix .vvp,pulse pulse_400 energy wake rate_step det sleep ratio))
vvp: $(VVP)
build/vvp/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<
build/vvp/bench_pulse.vvp: $(BENCH_V) Makefile
	@mkdir -p $(@D)
	$(call IMAGE,-Pbench_top.NBITS=6 "-Pbench_top.PATTERN=64'b100110" -Pbench_top.RATIO=8 -Pbench_top.START=9)
build/vvp/bench_pulse_400.vvp: $(BENCH_V) Makefile
	@mkdir -p $(@D)
	$(call IMAGE,-Pbench_top.NBITS=10 "-Pbench_top.PATTERN=64'b1011001110" -Pbench_top.SET_RATE=3 \
	    -Pbench_top.RATIO=1 -Pbench_top.START=9)
build/vvp/bench_energy.vvp: $(BENCH_V) Makefile
	@mkdir -p $(@D)
	$(call IMAGE,-Pbench_top.NBITS=24 "-Pbench_top.PATTERN=64'b101100101110001011010011" \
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
build/vvp/bench_ratio.vvp: $(BENCH_V) Makefile
	@mkdir -p $(@D)
	$(call IMAGE,-Pbench_top.NBITS=0 -Pbench_top.START=9 -Pbench_top.STEP_AT=19 -Pbench_top.STEP_RATE=1 \
	    -Pbench_top.STEP2_AT=25 -Pbench_top.STEP2_RATE=2 -Pbench_top.STEP3_AT=37 -Pbench_top.STEP3_RATE=3)

# Each leaf's netlist comes from its xschem schematic; the header says so. A failed run leaves none.
# The shaper's sheet places the shaper_* blocks, whose subcircuits its netlist carries.
cells/shaper.spice: $(wildcard xschem/shaper_*.sch xschem/shaper_*.sym)
cells/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(XHOME)/.xschem build/xschem
	@rm -f build/xschem/$*.spice
	PDK=ihp-sg13g2 HOME=$(XHOME) $(XSCHEM) -o build/xschem $<
	@test -s build/xschem/$*.spice || { rm -f $@; echo "xschem wrote no netlist for $*"; exit 1; }
	@{ echo "* GENERATED from xschem/$*.sch by 'make cells/$*.spice' (xschem -n -s -q -x); do not edit."; \
	   grep -Ev '^\*\* (sch|sym)_path:' build/xschem/$*.spice; } > $@.tmp && mv $@.tmp $@

# the drawn shaper: Magic writes the GDS, EXTBlock goes over each rppd; LVS compares it with the
# shaper's netlist less its wire estimate (cparasitic), which the extraction replaces
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/gds/shaper.gds build/lvs/shaper.spice
build/gds/shaper.gds: layout/shaper.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/shaper.tcl < /dev/null > build/gds/shaper.log 2>&1
	@test -s $@ || { tail -20 build/gds/shaper.log; echo "Magic wrote no GDS"; exit 1; }
	@grep -E '^(band|Metal4|shaper:)' build/gds/shaper.log
	$(PYTHON_EXE) layout/extblock.py $@
build/lvs/shaper.spice: cells/shaper.spice
	@mkdir -p $(@D)
	{ echo "* GENERATED from cells/shaper.spice by 'make layout': the wire estimate left out"; \
	  grep -v ' cparasitic ' $<; } > $@

# each bench at the typical corner, while designing
BENCHES := pulse pulse_400 energy wake wake_warm sleep det rate_step ratio idle_noclk sleep_entry
.PHONY: $(BENCHES)
$(BENCHES): netlists vvp
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# the README's plot of the pulse at tt (matplotlib), from the pulse bench's table
.PHONY: plots
plots: pulse
	python3 scripts/plot_pulse.py build/signoff/uwbtx.sim.pulse/spec/pulse/tt/pulse_ant.txt \
	    100110 doc/pulse_tt.png "pulse bench at tt, drawn by scripts/plot_pulse.py"

# each leaf's block bench at the typical corner (benches/blocks.toml, no rows)
BLOCKS := blk_pwrgate blk_clkdiv blk_shaper blk_shunt blk_peakdet
.PHONY: $(BLOCKS)
$(BLOCKS): netlists
	signoff sim benches/blocks.toml $@ --corner tt

# each block bench, and the macro's ratio bench, once at each crossing of benches/crossings.toml,
# two at a time, outside CI;
# XBENCHES picks some benches (default all), and build/crossings/table.md holds the figures
.PHONY: crossings
crossings: netlists vvp
	@mkdir -p build/crossings
	for b in $${XBENCHES:-$(BLOCKS) ratio}; do for c in x_ss_cold_lv x_ff_hot_lv x_ss_bcs x_ff_wcs x_sf x_fs; do echo $$b $$c; done; done | \
	  xargs -P 2 -L 1 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --out build/crossings/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1 || echo "$$0 at $$1: run failed"'
	@{ echo "| bench | crossing | figures |"; echo "|---|---|---|"; \
	  for b in $${XBENCHES:-$(BLOCKS) ratio}; do for c in x_ss_cold_lv x_ff_hot_lv x_ss_bcs x_ff_wcs x_sf x_fs; do \
	    case $$b in \
	      blk_pwrgate) k="t90_full_ns trstn_full_ns margin_full_ns margin_part_ns vpg_full_pct i_sleep_ua inrush_ma";; \
	      blk_peakdet) k="standin_fpk_ghz step_min_mv step_min_early_mv step_min_late_mv det_50_mv det_400_mv";; \
	      *) k="";; \
	    esac; \
	    v=$$(awk -v k="$$k" 'BEGIN { n = split(k, a, " "); for (i = 1; i <= n; i++) w[a[i]] = 1 } \
	      /^[a-z_0-9]+ = [^ ]+$$/ && (n == 0 || ($$1 in w)) { printf "%s %s, ", $$1, $$3 }' \
	      build/crossings/$$b.$$c/spec/$$b/$$c/run.log 2>/dev/null); \
	    echo "| $$b | $$c | $${v:-no figures} |"; \
	  done; done; } > build/crossings/table.md
	@cat build/crossings/table.md

# the measurement code's tests; the rule tests need $$PYTHON_EXE with the klayout module
test:
	tclsh tests/test_pulsemeas.tcl
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE is not set: the rule tests need Python with klayout"; exit 1; }
	"$$PYTHON_EXE" tests/test_rules.py

# the project's own LU.b and wide-metal spacing figures on a drawn layout (TOP names the cell)
GDS       ?= build/gds/shaper.gds
rules:
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE is not set: the rule script needs Python with klayout"; exit 1; }
	"$$PYTHON_EXE" scripts/rules.py $(GDS) $(if $(TOP),--top $(TOP))

# the whole sign-off (only its last line SIGNOFF PASS is a sign-off)
signoff: netlists vvp
	signoff run $(CONFIG)

clean:
	rm -rf build
