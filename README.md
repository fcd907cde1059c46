# pilotpulse uwbtx

An impulse-radio UWB transmitter macro for a wireless microcontroller, in IHP SG13G2 with 1.2 V
sg13_lv devices (VDD 1.08-1.32 V, -40..85 C, untrimmed). It sends fourth-derivative-of-Gaussian
pulses, formed by the four-phase technique, with BPSK, at 50/100/200/400 MHz from a 400 MHz bench
clock, straight into a 50 ohm antenna through an on-chip MIM capacitor; a shunt bank scales the
amplitude as 1/sqrt(PRF). A power-down header holds the sleep current, and a test-mode peak detector,
stepped by a SystemVerilog sequencer, reads the amplitude on an analog pin. This is the first cut:
every block on transistors (schematic), closed at the typical corner.

```
            VDD ──┬──────────────────────────────────────────────────────────┐
   EN ───────────►│ pwrgate: header, RC-slowed gate, decap,                  │
                  │ RSTN = EN-delay (RC on VDD) AND VDDV-good                │
                  ▼ VDDV                                                     │
   CLK 400M ─►┌────────┐ PCLK  ┌─────────────────────────────────┐ X   Cc   │   ANT pad
   RATE[1:0]─►│ clkdiv │──────►│ shaper: POL latch, RC delay     │──┤├──┬───┼───► 50 ohm || Cpad
   PEN ──────►│ /8421  │ PRE   │ chain, four windows, 4 PMOS +   │      │   │
   RSTN ─────►│ sync   │──────►│ 4 NMOS drivers, X divider       │      │   │
              └────────┘       └──────────────┬──────────────────┘      │   │
   DATA ──► OR ◄── TEST ──► POL               WIN (slot 3 window)       │   │
   RATE[1:0] ─► shunt: decoder → rppd legs + NMOS switches, ANT to VSS ─┤   │
   TEST, DRST ► peakdet: MIM tap → NMOS follower → WIN switch → Chold → PMOS follower ─► DET
   seq (rtl/seq.sv, reset by RSTN): TEST=1 steps 50→100→200→400 MHz, 8 pulses each, DRST, SMPL
```

## Results

Schematic figures (every block on transistors, no layout yet), from a whole `signoff run
signoff/uwbtx.toml` of this tree before the last bench change (run "A", local, 2026-12-23), except the
pulse row at tt, which is from `signoff sim signoff/uwbtx.toml pulse energy --corner tt --samples 0`
after the bench moved to launching each bit on the pulse-clock rise (run "B"; energy there: 2.34 pJ);
the pulse decisions of run A's other corners were read again with the correlation decision now in
scripts/pulsemeas.tcl (run A's own bit counts came from the first decision rule). CI's own run prints the
same table in its log. Every row not met stands in signoff/pending.

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|---|
| function_tt, function: bit errors, 16-bit burst at 50 MHz | 0 (B) | 16 | 16 | 0 | 0 | 0 | function_tt met; function pending |
| pp_50: mV into the antenna at 50 MHz | 243.6 (B) | 132.2 | 121.6 | 345 | 302.3 | >= 150 (extracted core) | pending (slow corners; no layout) |
| inband: % in 3.1-10.6 GHz | 78.9 (B) | 43.8 | 50.1 | 76.2 | 75.2 | >= 75 (extracted core) | pending (slow corners; no layout) |
| spectral peak, GHz (printed) | 4.8 (B) | 0.75 | 3.55 | 6.2 | 6.2 | 5.3-5.6 target | |
| xcorr: positive against negative pulse | -0.952 (B) | -0.864 | -0.866 | -0.916 | -0.885 | <= -0.9 | pending |
| energy: pJ per pulse at 400 MHz | 2.33 | | | | | <= 8 | met |
| wake: ns from EN to the first good pulse | 10.87 | 13.79 | 11.26 | 10.6 | 10.63 | <= 20 | met |
| ANT glitch at wake, mV (printed) | 9.9 | 10.5 | 8.2 | 11.8 | 11.4 | 50 target | |
| wake_partial (own row): from VDDV at 0.7 VDD, ns | 10.87 | 13.79 | 31.26 | 10.6 | 10.63 | <= 20 | pending (ss_hot) |
| sleep: uA, EN low, CLK stopped | | | | | 0.26 | <= 2 at ff_hot | met |
| det_step: smallest DET step, mV | 9.16 | -0.27 | 0.38 | 18.3 | 11.4 | >= 3 | pending (slow corners) |
| DET at 50/100/200/400 MHz, mV (printed) | 784/769/757/748 | 709/708/707/707 | 679/678/678/677 | 895/870/847/829 | 810/793/779/768 | falling | |
| ANT pp ratio 100/200/400 to 50 MHz (printed) | 0.750/0.550/0.397 | 0.789/0.608/0.464 | 0.796/0.614/0.478 | 0.756/0.554/0.398 | 0.761/0.562/0.406 | 0.707/0.5/0.354 target | |
| pp_50_mc, xcorr_mc, inband_mc (10 samples at tt) | pp 210-271, xcorr -0.918 to -0.968, inband 64.2-87.9 | | | | | as above | pp and xcorr met; inband_mc pending |
| model_pp_50/100/200/400, seq_bench, seq_reset, seq_route, seq_setup, seq_hold, seq_derate | not built | | | | | | pending |

![A settled positive and negative pulse at tt and their spectra](doc/pulse_tt.png)

doc/pulse_tt.png (schematic, run B, drawn by scripts/plot_pulse.py; `make plots` redraws it) shows
why in-band energy and the stretch row sit low: the spectral peak is at 4.8 GHz (target 5.3-5.6),
and the negative pulse comes about 40 ps late. Its main lobe is weaker than the positive one's, so
it carries more energy below 3.1 GHz.

Junction areas: the project's own devices carry no as/ad, so the kit's model computes them from w and ng
(pre_layout); the kit's cells carry their own. Wire loads between blocks are the kit's cparasitic in
cells/uwbtx.spice.

## Set up and run on a fresh machine

The kit (IHP SG13G2 under `$PDK_ROOT`, default /opt/pdk), ngspice 45 with its XSPICE d_cosim, xschem,
Icarus Verilog and the sign-off command `signoff` come with this kind of machine; `.ci/run` installs
the Debian packages the project uses (make, tcl8.6, git, rsync, patch) and fails if a tool is missing.

    make pulse      # netlists from xschem, Icarus images, then the pulse bench at the typical corner
    make test       # the pulse measurements' tests; closes with "N passed, N failed"

`make signoff` (or `.ci/run`, which also installs and prints signoff/pending) runs the whole sign-off.
`make plots` redraws doc/pulse_tt.png and needs matplotlib (`pip install matplotlib`); CI does not use it.

## Sign-off

The project needs `signoff`, this machine's sign-off command: `signoff run signoff/uwbtx.toml`
judges every row of the specification, locked in signoff/uwbtx.limits.toml, at every corner and in
mismatch, and plants the faults under tests/faults/. Only a last line of **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything still failing stands in signoff/pending, the one list of what is
unmet or not built yet, which CI prints.

## Layout of the tree

| folder | what |
|---|---|
| xschem/ | the leaves: pwrgate, clkdiv, shaper, shunt, peakdet (.sch and .sym) |
| cells/ | uwbtx.spice, the top level by hand; the leaves' netlists, generated by `make netlists` |
| benches/ | one deck a bench, sources.inc (sources and loads), block benches blk_*.sp, patgen.v (bench pattern source) |
| rtl/ | seq.sv, the test sequencer |
| scripts/ | pulse measurements in Tcl (pulsemeas.tcl) and the benches' post scripts |
| tests/ | test_pulsemeas.tcl; cases/ inputs written here; faults/ the planted faults |
| signoff/ | the configuration, the locked limits' copy, pending |
| doc/ | design_review.rst (the review's table), design_notes.md (failures met, cause and fix) |
