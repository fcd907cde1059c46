# pilotpulse uwbtx

uwbtx is an impulse-radio UWB transmitter macro for a wireless microcontroller, in IHP SG13G2 with
1.2 V sg13_lv devices (VDD 1.08-1.32 V, -40 to 85 C, untrimmed). It sends fourth-derivative-of-Gaussian
pulses formed by the four-phase technique, BPSK-modulated, at 50, 100, 200 or 400 MHz from a 400 MHz
bench clock, straight into a 50 ohm antenna through an on-chip MIM capacitor. A shunt bank scales the
amplitude as 1/sqrt(PRF), a power-down header holds the sleep current, and a test-mode peak detector,
stepped by a SystemVerilog sequencer, reads the amplitude on an analog pin. Every block is on
transistors. The shaper is drawn in Magic (layout/shaper.tcl), DRC-clean, LVS-matched and extracted,
and every row of the macro is judged with its extracted core in place, the other leaves on their
schematics; the real-number model and the sequencer's flow come next.

## 1. Results

Run F6: `.ci/run` on a clean clone of f8cb59b with an empty HOME, 2026-12-25, 8 cores: 1695 s (28.3 minutes), 180.3 CPU-minutes, SIGNOFF PASS for the drawn shaper (signoff/shaper.toml) and SIGNOFF OPEN for the macro. Runs F7 and F8 (of d573df6 and 53e3239: documents, notes and make targets only since) read every figure alike, in 1741 s and 185.7 CPU-minutes, and 1652 s and 175.7 CPU-minutes.

Every figure below is from run F6, with the shaper's extracted layout in place (the project's own
extracted netlist, Magic's with the kit's pre_layout=1; design notes, shaper layout 10) and every
other leaf on its schematic. Mismatch is 10 fixed-seed samples at tt. Every row not met stands in
signoff/pending, which also lists inband_aim: in band holds its limit of 75% at every corner, but
reads 77.06% at ss_cold and 77.99% at ss_hot, under the design aim of 80% and the stretch of 85%
(85.86% on the schematic in run F5), with the spectral peak at 3.8 GHz at ss_cold. Energy per pulse
moved from 4.09 pJ (run F5, schematic) to 4.77 pJ. The history of CI runs and their times is in
doc/design_notes.md (benches 20).

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|---|
| function_tt, function: bit errors, 6-bit burst at 50 MHz | 0 | 0 | 0 | 0 | 0 | 0 | met |
| pp_50: mV into the antenna at 50 MHz | 307.1 | 219.3 | 190.7 | 417.4 | 375.6 | >= 150 (extracted core) | met |
| inband: % in 3.1-10.6 GHz at 50 MHz | 95.04 | 77.06 | 77.99 | 95.01 | 95.43 | >= 75 (extracted core) | met |
| inband_stretch (stretch, gates nothing) | 95.04 | 77.06 | 77.99 | 95.01 | 95.43 | >= 85 | missed at ss (pending, inband_aim) |
| positive / negative pulse in band, % (printed) | 95.6 / 95.0 | 77.6 / 77.1 | 80.3 / 78.0 | 96.7 / 95.0 | 96.8 / 95.4 | | |
| spectral peak, GHz (printed) | 5.3 | 3.8 | 3.9 | 6.85 | 6.65 | | |
| xcorr: positive against negative pulse | -0.984 | -0.983 | -0.969 | -0.983 | -0.976 | <= -0.9 | met |
| energy: pJ per pulse at 400 MHz | 4.77 | | | | | <= 8 | met |
| wake: ns from EN to the first good pulse, EN 10 ps after a CLK rise; another CLK phase moves the first good pulse by up to one CLK period (2.5 ns) | 11.09 | 11.66 | 11.62 | 10.79 | 10.82 | <= 20 | met |
| ANT glitch at wake, mV (printed), from the wake bench's start, with the header on until EN | 16.5 | 16.4 | 15.8 | 18.1 | 17.6 | 50 (target) | |
| wake_partial (own row): ns, VDDV at 0.7 VDD at the bench's start, which leaves the header on until EN, so VDDV is partly charged when EN rises | 11.09 | 11.66 | 11.62 | 10.79 | 10.82 | <= 20 | met |
| sleep: uA, EN low, CLK stopped | | | | | 0.27 | <= 2 at ff_hot | met |
| det_step: smallest DET step, mV | 9.73 | 5.98 | 4.15 | 18.99 | 11.73 | >= 3 | met |
| DET at 50/100/200/400 MHz, mV (printed) | 784/756/739/729 | 742/721/710/704 | 678/666/659/655 | 911/868/838/819 | 797/769/750/738 | | |
| ratio_100 (own row): settled ANT pp, 100 over 50 MHz (ratio bench) | 0.698 | 0.686 | 0.696 | 0.709 | 0.712 | 0.672-0.743 | met |
| ratio_200 (own row) | 0.492 | 0.484 | 0.493 | 0.504 | 0.507 | 0.475-0.525 | met |
| ratio_400 (own row) | 0.350 | 0.344 | 0.355 | 0.360 | 0.361 | 0.336-0.371 | met |
| pulse_400_bits (own row): bit errors, 10-bit burst at 400 MHz | 0 | 0 | 0 | 0 | 0 | 0 | met |
| rate_step (own row): largest pp after a 400-to-50 MHz change over its setting's | 1.000 | | 1.003 | | | <= 1.1 | met |
| idle_noclk (own row): uA, EN high, CLK held low 100-200 ns after EN | 112.4 | | | | 142.5 | <= 200 | met |
| sleep_entry (own row): largest gate drive of the negative family's drivers, EN falling 100 ps into a positive pulse, mV | 20.4 | | | | | <= 300 | met |
| pp_50_mc, inband_mc, xcorr_mc (10 samples at tt) | pp 304.6-319.8, in band 93.61-95.48, xcorr -0.977 to -0.988 | | | | | as above | met |
| model_pp_50/100/200/400, seq_bench, seq_reset, seq_route, seq_setup, seq_hold, seq_derate | not built | | | | | | pending |

The wake and wake_warm benches set VDD, its bond nodes, the drivers' rail and VDDV at their start,
and every other node starts at 0 V, the header's gate too. The header therefore conducts until EN's
inverter and the gate resistor turn it off, so VDDV is partly charged when EN rises in both benches.

The drivers' peak currents are no longer printed on the pulse bench: the extracted devices carry no
names to probe (design notes, benches 21); the shaper's block bench prints them on its schematic.

The crossings of every block bench (slow and cold, fast and hot at low supply, transistors against
passives, sf and fs) are in doc/crossings.md; three cases miss there and are listed in signoff/pending.

The drawn shaper (signoff/shaper.toml, extracted layout, run F6) is DRC-clean in the kit's deck, matches
its schematic in LVS, and holds LU.b and the wide-metal spacing rules of the project's own script
(largest distance from N+ to a tie 5.7 um, no spacing violation); the planted layout fault is
caught. Its one row, the shaper alone into 50 ohm and 150 fF, is judged on the project's extracted
netlist:

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|---|
| shaper_pp: smaller pp of the two polarities, mV, extracted layout | 340.3 | 254.5 | 225.6 | 442.0 | 402.1 | >= 180 | met |

![The drawn shaper: PMOS drivers, P path, chain, N path, NMOS drivers; kit cells at the left, Cc at the right](doc/shaper_layout.png)

doc/shaper_layout.png (drawn by scripts/layout_png.py from build/gds/shaper.gds; `make layout-png`)
shows the core, 118 x 50 um and 154 x 50 um with Cc: five rows mirrored about the delay chain, each
slot's window gate, pre-driver and gate ramp under or over its driver (design notes, shaper layout).
The first drawing carried several times the schematic's wire estimate on the gate path; the shaper
was redrawn compact and then retuned for the drawn wiring in schematic and layout alike (design
notes, shaper layout 1-12).

![A settled positive and negative pulse at tt and their spectra](doc/pulse_tt.png)

doc/pulse_tt.png (extracted shaper, run F6's pulse bench at tt; drawn by scripts/plot_pulse.py, and
`make plots` redraws it) shows a settled positive and negative pulse and their energy spectra. The
pulse peaks at 5.3 GHz at tt, 3.8-3.9 GHz at ss and 6.65-6.85 GHz at ff (run F6).

Junction areas: in the extracted shaper they are the drawn ones; the other leaves' own devices carry
no as/ad, so the kit's model computes them from w and ng (pre_layout); the kit's cells carry their
own. Wire loads between blocks, routes outside the drawn core, are the kit's cparasitic in
cells/uwbtx.spice. Inside the shaper the extraction carries them; its sheets keep the kit's
cparasitic estimate, each labelled with its route length (design notes, shaper 25), for its block
bench on the schematic.

## 2. Pins and timing

The blocks and the signals between them:

```
            VDD ──┬───────────────────────────────────────────────────────────────┐
   EN ───────────►│ pwrgate: header (RC-slowed gate), decap, RSTN = RC delay AND  │
                  │ VDDV comparator, latched until EN falls                       │
                  ▼ VDDV                                                          │
   RATE_IN ─►┌─────┐ RATE,PEN ┌────────┐ PCLK ┌────────────────────────────────┐ X  Cc  │  ANT
   PEN_IN ──►│ seq │─────────►│ clkdiv │─────►│ shaper: POL flop on PCLK rise, │──┤├──┬┼──► 50 ohm
   TEST ────►│     │ DRST     │ /8421, │ PRE  │ RC chain, NAND3 windows,       │      ││   || Cpad
   CLK ─────►└─────┘          │ restart│─────►│ 4 PMOS + 4 NMOS drivers, X     │      ││
   CLK ──────────────────────►│ on PEN │      │ divider (pre-bias: RSTN low)   │      ││
                              └───┬────┘      └──────────────┬─────────────────┘      ││
   DATA ──► OR ◄── seq TESTS ─────│───────────► POL          │ WIN                    ││
                                  │ RATEQ                    ▼                        ││
                     shunt: decoder → gate R → NMOS + rppd legs, ANT to VSS ──────────┘│
                     peakdet: ANT tap → follower → WIN switch → hold (DRST) → DET ─────┘
```

The macro's pins are given below; RATE_IN and PEN_IN reach the divider through the sequencer.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V |
| CLK | in | 400 MHz bench clock |
| EN | in | high: awake; low: power-down |
| RATE_IN[1:0] | in | 00 50 MHz, 01 100 MHz, 10 200 MHz, 11 400 MHz |
| PEN_IN | in | pulse enable |
| DATA | in | 1: positive pulse, 0: negative pulse |
| TEST | in | test mode: detector on, positive pulses, rates stepped by the sequencer |
| ANT | out | antenna pad, 50 ohm |
| DET | out | detector output (test mode) |
| VDDV | out | gated rail, for test |

The first pulse leaves on the CLK rise after the one at which the sequencer samples PEN_IN high,
then every 8, 4, 2 or 1 CLK rises. After wake the divider runs from the second CLK rise after
power-good, so a PEN_IN sampled high on the first rise fires its first pulse one rise later. Each
bit must be valid around the CLK rise that fires its pulse; the benches launch it on the CLK fall
before that rise and hold it to the next fall before the following firing rise. A RATE_IN change
holds PEN low for 2 CLK, and the divider takes the new ratio and shunt code together while PEN is
low.

In test mode every pulse is positive: DATA is ORed with TESTS, the sequencer's synchronised copy of
TEST, and not with the TEST pin. TESTS takes the new mode on the CLK rise after the one at which the
sequencer sees a TEST change, when PEN is already held low, so it never moves on a CLK rise that
fires a pulse. A pulse fired on the rise that sees the change keeps the old mode's polarity, and the
first pulse of the new mode fires on the third CLK rise after TESTS moves or later.

In test mode the sequencer steps 50, 100, 200 and 400 MHz in frames of 69, 41, 27 and 20 CLK
(13 + 7N, N the divide ratio): the new RATE with a one-cycle DRST on cycle 2, PEN high for exactly 8
pulses from cycle 3, and DET read on the 73rd, 114th, 141st and 161st CLK rise after TEST rises. The
read comes 6 CLK after each setting's 8th pulse; DET then holds to the next DRST. DET still rises
slowly at the read. One CLK of the TEST synchroniser's uncertainty moves it by far less than the
smallest step.

## 3. Set up and run on a fresh machine

The kit (IHP SG13G2 under `$PDK_ROOT`, default /opt/pdk), ngspice 45 with its XSPICE d_cosim,
xschem, Icarus Verilog and the sign-off command `signoff` come with this kind of machine; `.ci/run`
installs the Debian packages that the project uses (make, tcl8.6, git, rsync, patch) and fails if a
tool is missing.

    make pulse      # netlists from xschem, Icarus images, then the pulse bench at typical (144 s at tt in a run by hand beside six others)
    make test       # the measurement tests; closes with "N passed, N failed"
    make layout     # the drawn shaper: Magic writes build/gds/shaper.gds, EXTBlock added
    make pex        # its extracted netlist (build/pex/shaper.spice)
    make rules      # LU.b and wide-metal spacing on build/gds/shaper.gds (GDS= for another)

`make test`, `make layout` and `make rules` need `$PYTHON_EXE`, a Python with the klayout module
(this kind of machine has one), and Magic, KLayout and netgen; `.ci/run` fails without them. `make
rules` reads build/gds/shaper.gds unless `GDS=` names another (and `TOP=` a cell); `make test`
writes its own cases under build/tests/rules. `make layout-png` redraws doc/shaper_layout.png.

`make signoff` (or `.ci/run`, which also installs and prints signoff/pending) runs the whole
sign-off. `make crossings` runs every block bench at the crossings (doc/crossings.md), outside CI.
`make plots` redraws doc/pulse_tt.png and needs matplotlib.

## 4. Sign-off

The project needs `signoff`, this machine's sign-off command: `signoff run signoff/uwbtx.toml`
judges every row of the specification, locked in signoff/uwbtx.limits.toml, at every corner and in
mismatch, and plants the faults under tests/faults/. Only a last line of **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything still failing stands in signoff/pending, the one list of
what is unmet or not built yet, which CI prints.

`signoff run signoff/shaper.toml` judges the drawn shaper alone: the kit's DRC deck, LVS against
its schematic less the wire estimate (build/lvs/shaper.spice), the project's extracted netlist, the
shaper_pp row at the five corners, and the planted layout fault (slot 3's P gate ramp drawn at
twice its length, which LVS must catch). CI runs both configurations, and the rule script below on
the drawn core.

The project's own measurement of two kit rules, scripts/rules.py, prints one figure a line and exits
0 when both hold, 1 on a violation and 2 when it cannot judge (no file, an unreadable one, no single
top cell, no Activ, pSD or Metal1, no N+ area or no tie):

| rule | kit deck | measured |
|---|---|---|
| LU.b | 7.2: any portion of N+ Activ in PWell within 20 um of a pSD-PWell tie | lub_max_um: largest Euclidean distance from an N+ point to the nearest tie, to 0.01 um; lub_violations and each one's box |
| M1.e, M1.f | 5.16: 0.22 um beside a line wider than 0.3 um, run above 1 um; 0.6 um past 10 um and 10 um | per rule: wide lines, the smallest such space (to 1 nm), violations and each one's place |
| M2.e-M5.e, M2.f-M5.f | 5.17: 0.24 um beside a line wider than 0.39 um, run above 1 um; 0.6 um past 10 um and 10 um | as M1 |
| TM2.bR | 5.25: 5 um beside a TopMetal2 line wider than 5 um, run above 50 um, not over IND | as M1 |

The kit's deck flags an N+ shape that no grown tie touches at all; the script flags every part
beyond 20 um, and notches in one polygon as well as spaces between two.

## 5. Tree

| folder | contents |
|---|---|
| xschem/ | the leaves: pwrgate, clkdiv, shaper, shunt, peakdet (.sch, the source, and .sym); the shaper's sub-sheets shaper_stage, shaper_tap, shaper_window, shaper_predrv_p, shaper_predrv_n, shaper_drivers |
| cells/ | uwbtx.spice, the top level; the leaves' netlists, generated by `make netlists` |
| benches/ | one deck a bench; sources.inc and macro.inc (the product at its pins); bench_top.v and ctrl.v (the benches' controller); block benches blk_*.sp with blocks.toml and crossings.toml |
| rtl/ | seq.sv, the sequencer |
| layout/ | shaper.tcl (the drawn shaper, Magic), extblock.py (EXTBlock over each rppd), extract.toml (Magic's extraction for `make pex`) |
| scripts/ | the pulse measurements in Tcl (pulsemeas.tcl), the benches' post scripts, rules.py (LU.b and wide-metal spacing on a GDS), layout_png.py |
| tests/ | test_pulsemeas.tcl; test_rules.py and rulecase.py (text cases to GDS); cases/ (inputs written here, cases/rules/ the layouts); faults/ (the planted faults) |
| signoff/ | the configurations (uwbtx.toml, shaper.toml), the locked limits' copy, pending |
| doc/ | design_review.rst, design_notes.md, crossings.md, pulse_tt.png, shaper_layout.png |
