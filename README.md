# pilotpulse uwbtx

uwbtx is an impulse-radio UWB transmitter macro for a wireless microcontroller, in IHP SG13G2 with
1.2 V sg13_lv devices (VDD 1.08-1.32 V, -40 to 85 C, untrimmed). It sends fourth-derivative-of-Gaussian
pulses formed by the four-phase technique, BPSK-modulated, at 50, 100, 200 or 400 MHz from a 400 MHz
bench clock, straight into a 50 ohm antenna through an on-chip MIM capacitor. A shunt bank scales the
amplitude as 1/sqrt(PRF), a power-down header holds the sleep current, and a test-mode peak detector,
stepped by a SystemVerilog sequencer, reads the amplitude on an analog pin. Every block is on
transistors (schematic); the drawn shaper, the real-number model and the sequencer's flow come next.

## 1. Results

Every figure below is schematic (every block on transistors, no layout yet). They come from run E2,
`.ci/run` on a clean clone of ab9401f with an empty HOME on 2026-12-24 (8 cores). Mismatch is 10
fixed-seed samples at tt. The ratio rows come from the ratio bench (a settled pulse at each setting,
normal mode; runs by hand G1-G5, design notes, benches 14); run E2 read them on the det bench over
each 8-pulse frame, 0.710 / 0.502 / 0.359 at tt. Every row not met stands in signoff/pending.
Run E2 took 1766 s
(29.4 minutes) and 155.1 CPU-minutes (user plus system time of `.ci/run`), within CI's aim of 30
minutes and 200 CPU-minutes: spec part 920 s, faults part 815 s. A second clean-clone run, E3 of
3b9db1d (docs changed only), took 1831 s and 157.4 CPU-minutes, 31 s over the 30-minute aim. After
pulse_400 went to 10 bits and the pulse record to 150 ns, run E4 of c05406f took 1742 s (29.0
minutes) and 146.8 CPU-minutes, SIGNOFF OPEN with the same rows open; its margin on the wall-time
aim is under a minute. On a machine of 2 cores the same
CPU time spread over 2 cores is about 78 minutes, under CI's 120-minute cut (an estimate; not run).

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|---|
| function_tt, function: bit errors, 6-bit burst at 50 MHz | 0 | 0 | 0 | 0 | 0 | 0 | met |
| pp_50: mV into the antenna at 50 MHz | 295.7 | 209.0 | 177.3 | 422.4 | 369.2 | >= 150 (extracted core) | met on the schematic |
| inband: % in 3.1-10.6 GHz at 50 MHz | 93.78 | 79.18 | 83.2 | 94.98 | 95.35 | >= 75 (extracted core) | met on the schematic |
| inband_stretch (stretch, gates nothing) | 93.78 | 79.18 | 83.2 | 94.98 | 95.35 | >= 85 | stretch, missed at ss_cold and ss_hot |
| positive / negative pulse in band, % (printed) | 93.8 / 96.5 | 79.2 / 85.3 | 83.2 / 88.3 | 95.4 / 95.0 | 95.4 / 95.8 | | |
| spectral peak, GHz (printed) | 5.5 | 4.0 | 4.15 | 7.2 | 6.9 | 5.5-6.0 at tt (target) | |
| xcorr: positive against negative pulse | -0.980 | -0.983 | -0.986 | -0.977 | -0.975 | <= -0.9 | met |
| drivers' peak current, P / N, mA (printed) | 4.29 / 4.54 | 2.97 / 3.13 | 2.59 / 2.61 | 6.34 / 6.63 | 5.82 / 5.72 | | |
| energy: pJ per pulse at 400 MHz | 3.70 | | | | | <= 8 | met |
| wake: ns from EN to the first good pulse | 11.02 | 11.52 | 11.48 | 10.74 | 10.77 | <= 20 | met |
| ANT glitch at wake, mV (printed) | 29.7 | 26.5 | 21.3 | 40.7 | 36.3 | 50 (target) | |
| wake_partial (own row): from VDDV at 0.7 VDD, ns | 11.02 | 11.52 | 11.48 | 10.74 | 10.77 | <= 20 | met |
| sleep: uA, EN low, CLK stopped | | | | | 0.27 | <= 2 at ff_hot | met |
| det_step: smallest DET step, mV | 11.90 | 7.12 | 4.50 | 23.54 | 14.32 | >= 3 | met |
| DET at 50/100/200/400 MHz, mV (printed) | 796/768/749/737 | 750/732/720/713 | 683/672/665/660 | 934/889/855/831 | 811/781/760/745 | | |
| ratio_100 (own row): settled ANT pp, 100 over 50 MHz (ratio bench, runs G1-G5) | 0.707 | 0.713 | 0.718 | 0.718 | 0.718 | 0.672-0.743 | met |
| ratio_200 (own row) | 0.497 | 0.504 | 0.512 | 0.506 | 0.510 | 0.475-0.525 | met |
| ratio_400 (own row) | 0.350 | 0.355 | 0.365 | 0.355 | 0.357 | 0.336-0.371 | met |
| pulse_400_bits (own row): bit errors, 16-bit burst at 400 MHz (run E2; 10 bits in run E4, also 0 at every corner) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| rate_step (own row): largest pp after a 400-to-50 MHz change over its setting's | 1.000 | | 1.000 | | | <= 1.1 | met |
| pp_50_mc, inband_mc, xcorr_mc (10 samples at tt) | pp 286.6-303.7, in band 89.95-96.24, xcorr -0.970 to -0.985 | | | | | as above | met |
| model_pp_50/100/200/400, seq_bench, seq_reset, seq_route, seq_setup, seq_hold, seq_derate | not built | | | | | | pending |

The crossings of every block bench (slow and cold, fast and hot at low supply, transistors against
passives, sf and fs) are in doc/crossings.md; two cases miss there and are listed in signoff/pending.

![A settled positive and negative pulse at tt and their spectra](doc/pulse_tt.png)

doc/pulse_tt.png (schematic, run E2's pulse bench at tt, drawn by scripts/plot_pulse.py; `make plots`
redraws it) shows a settled positive and negative pulse and their energy spectra. The pulse is
centred at 5.5 GHz at tt; at ss it falls to 4.0-4.15 GHz, where the stretch row (85% in band) is not
reached.

Junction areas: the project's own devices carry no as/ad, so the kit's model computes them from w and
ng (pre_layout); the kit's cells carry their own. Wire loads between blocks are the kit's cparasitic
in cells/uwbtx.spice.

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
then every 8, 4, 2 or 1 CLK rises. Each bit must be valid around
the CLK rise that fires its pulse; the benches launch it on the CLK fall before that rise and hold it
to the next fall before the following firing rise. A RATE_IN change holds PEN low for 2 CLK, and the
divider takes the new ratio and shunt code together while PEN is low.

In test mode every pulse is positive: DATA is ORed with TESTS, the sequencer's synchronised copy of
TEST, and not with the TEST pin. TESTS takes the new mode on the CLK rise after the one at which the
sequencer sees a TEST change, when PEN is already held low, so it never moves on a CLK rise that
fires a pulse. A pulse fired on the rise that sees the change keeps the old mode's polarity, and the
first pulse of the new mode fires on the third CLK rise after TESTS moves or later.

In test mode the sequencer steps 50, 100, 200 and 400 MHz in frames of 69, 41, 27 and 20 CLK
(13 + 7N, N the divide ratio): the new RATE with a one-cycle DRST on cycle 2, PEN high for exactly 8
pulses from cycle 3, and DET read on the 73rd, 114th, 141st and 161st CLK rise after TEST rises. The
read comes 6 CLK after each setting's 8th pulse; DET then holds to the next DRST. At ss_cold DET is
within 0.15 mV of its final level 3 CLK before the read (design notes, benches 12), so the TEST
synchroniser's one cycle of uncertainty is not critical.

## 3. Set up and run on a fresh machine

The kit (IHP SG13G2 under `$PDK_ROOT`, default /opt/pdk), ngspice 45 with its XSPICE d_cosim,
xschem, Icarus Verilog and the sign-off command `signoff` come with this kind of machine; `.ci/run`
installs the Debian packages that the project uses (make, tcl8.6, git, rsync, patch) and fails if a
tool is missing.

    make pulse      # netlists from xschem, Icarus images, then the pulse bench at typical (144 s at tt in a run by hand beside six others)
    make test       # the measurement tests; closes with "N passed, N failed"

`make signoff` (or `.ci/run`, which also installs and prints signoff/pending) runs the whole
sign-off. `make crossings` runs every block bench at the crossings (doc/crossings.md), outside CI.
`make plots` redraws doc/pulse_tt.png and needs matplotlib.

## 4. Sign-off

The project needs `signoff`, this machine's sign-off command: `signoff run signoff/uwbtx.toml`
judges every row of the specification, locked in signoff/uwbtx.limits.toml, at every corner and in
mismatch, and plants the faults under tests/faults/. Only a last line of **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything still failing stands in signoff/pending, the one list of
what is unmet or not built yet, which CI prints.

## 5. Tree

| folder | contents |
|---|---|
| xschem/ | the leaves: pwrgate, clkdiv, shaper, shunt, peakdet (.sch, the source, and .sym); the shaper's sub-sheets shaper_stage, shaper_tap, shaper_window, shaper_predrv_p, shaper_predrv_n, shaper_drivers |
| cells/ | uwbtx.spice, the top level; the leaves' netlists, generated by `make netlists` |
| benches/ | one deck a bench; sources.inc and macro.inc (the product at its pins); bench_top.v and ctrl.v (the benches' controller); block benches blk_*.sp with blocks.toml and crossings.toml |
| rtl/ | seq.sv, the sequencer |
| scripts/ | the pulse measurements in Tcl (pulsemeas.tcl) and the benches' post scripts |
| tests/ | test_pulsemeas.tcl; cases/ (inputs written here); faults/ (the planted faults) |
| signoff/ | the configuration, the locked limits' copy, pending |
| doc/ | design_review.rst, design_notes.md, crossings.md, pulse_tt.png |
