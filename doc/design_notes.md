# Design notes: failures met on the way

One entry per failure: what was seen, the cause, the fix, and the run that showed it. Block runs were
made with `signoff sim` on block benches (benches/blk_*.sp) at the corner named; they are schematic
figures. Runs under /work/scratch were working runs outside the repository and are not kept.

## shaper

1. **Nothing fired** (pp 1.7 mV, first tt block run). The window gates were fed straight from the slow
   RC taps, so the windows were 60-80 ps and shallow, and the steering gate and a weak pre-driver ate
   the rest. Fix: each tap squared up by a kit buffer before the window gates.
2. **Windows eroded to about 50 ps** (pulses 2-90 mV at tt) through the window gate, the steering gate
   and an inverter, each with unequal rise and fall delays. Fix: each window ends on a late copy of the
   next tap (one buffer later), with x2 window and steering gates.
3. **Slot 4 did not fire** (N4 0.26-0.31 mA at tt). Tap 4 had no next stage, so its buffers ran
   15-30 ps fast and its window was short. Fix: a dummy resistor and gate load tap 4 like the others, and
   the fire gate is a nand2 + inverter so tap 0 is driven like the rest.
4. **VDDV rang by about +-80 mV during a pulse** in the block bench, which had the bond wire but no
   decap. Cause: the bench, not the block. Fix: the block bench carries 15 pF for the power gate's decap.
5. **Spectral peak spread too wide** (7.0 GHz at ff_cold against 3.2 GHz at ss_hot, 60% in band at
   ss_hot). The tap step was mostly inverter delay into a capacitor through a small resistor, which
   tracks the transistors. Fix: about 8.9 kohm of rppd into the next gate with no capacitor, and series
   rppd gate ramps on the drivers; the ratio fell to 1.69.
6. **N driver gates reached only about 0.4 V** (N2-N4 near 0 mA). Doubled pre-drivers overloaded the
   nand2_1 steering gates. Fix: x2 steering gates and moderate pre-drivers.
7. **Not solved in the first pass:** 40 um PMOS drivers for 3.9 mA with larger pre-drivers made P3 stop
   firing (0.17 mA at tt): the nor2_2 steering gate cannot charge about 10 um of pre-driver gate within
   the window. The first pass went back to 24 um; the PMOS drivers stay weaker than the NMOS ones.

8. **Second pass: even-slot PMOS drivers lost their windows at ss_hot** (P2 0.52 mA, P4 0.11 mA,
   cross-correlation -0.625, shaper block bench). The even PMOS enable passes two slow NOR rises and a
   buffer, which narrow it too much. Fix: the even windows end about 25 ps later, through an rppd of
   0.5 x 10 um into the late buffer of taps 2 and 4.
9. **A kit buf_4 ate narrow enables** (P2 0.10 mA at tt): its small first stage is too slow for an
   enable under 100 ps. Fix: wider enables (entry 8) and a buf_8 on slot 3; a buf_16 loaded the nor2_2
   before it so much that slot 3 failed at every corner.
10. **Ending the even windows a whole buffer later was too much**: slots 2 and 4 grew to 130-200 ps
    and overlapped slot 3 (4.46 GHz and 35-40% in band at ss_hot). Fix: the 25 ps RC of entry 8.
11. **WIN fell at the main lobe's peak** once the drivers were buffered (they fire later). Fix: one
    more kit buffer on WIN.
12. **Not solved: a shorter delay chain starves slot 3's PMOS window at ss_hot.** With 14 or 13.5 um
    of rppd per tap (5.00 / 5.11 GHz at tt) P3 fell to 0.2-0.7 mA at ss_hot and the cross-correlation
    to -0.78 .. -0.82; the chain stays at 15 um (4.82 GHz at tt), which leaves the in-band row short at
    the slow corners.


13. **Second design: a cmim-loaded chain could not reach a 1.5 step spread** (chain test, shaper block
    bench). rppd and cmim both go high at ss and low at ff (1.49 over the five corners), and an inverter
    fed by a slow RC ramp switches far above its DC trip point (a 5 kohm, 6 fF stage took 57-117 ps after
    the 50% crossing). Fix: rppd into a large inverter gate with a light output load; spread 1.79 in the
    shaper (126 ps ss_cold, 70.5 ps ff_cold).
14. **Windows arrived as triangles** (second design, tt): tap nodes that drove the next resistor, the
    complement inverter and two window gates had 100 ps edges against 75-90 ps windows. Fix: each tap
    drives only its next resistor and one buffer; two buffers give both pulse families.
15. **Slot 3 of the positive family starved at ss_cold** (P3 1.68 mA, main lobes 0.64): its first tap
    buffer drove the second buffer and two gates. Fix: an 8/14 um first buffer (P3 2.35 mA).
16. **Enables twice their window's width, 113 ps overlap**: weak end devices in the NOR3/NAND3 window
    gates fought the stacks. Fix: the window ends through single 3 um (NOR3) and 5 um (NAND3) devices;
    27-40 ps of overlap were left after this pass.
17. **Every enable lost when the chain's parity changed**: an odd count of stages ahead of tap 0 swaps
    which family is positive. Fix: taps named by pulse family from the parity.
18. **The first pulse after a short sleep was 17% over the settled one** (wake_warm at ss_hot, 31.3 ns
    against 20): the X divider (Thevenin about 4.7 kohm into Cc) had not brought X to VDDV/2 when the
    first pulse fired. Fix: a 0.6 kohm divider pair switched on while PRE is high; the first pulse is
    within 0.9% of the settled one in the block bench, and wake_warm at ss_hot reads 11.5 ns.

19. **Third pass: a shorter step starved P3 at ss** (shaper block bench): the NOR3 (POL header and two
    12 um PMOS) rose only to 0.90 V in a 113 ps window at ss_hot, giving 1.4 mA; a wider stack loaded
    the taps and stretched P3 by 60 ps. Fix: every enable from a NAND3 on a POL footer, the P paths one
    inverter earlier and one inverter longer (a third tap family); P3 2.7 mA at ss_hot.
20. **Idle-polarity drivers half on**: the off POL footer left a shared stack node floating, which
    charge-shared into the other polarity's driver gates (idle N1 gate 0.57 V at tt). Fix: 1 um clamps
    hold idle footers at VDDV; idle gates move at most 125 mV.
21. **WIN rose 36 ps after the main lobe's peak at tt**: three 0.5-2 um inverters took 35-40 ps each.
    Fix: one 1.5/3 um inverter on the P3 pre-driver's node; WIN leads by 38-45 ps at every corner and
    fires on positive pulses only (test mode forces them).
22. **Neighbouring enables overlapped 10-30 ps**: turn-off through the NAND's single 4 um PMOS and the
    pre-driver was slower than the neighbour's turn-on. Fix: 2 um start and 8 um end PMOS, the
    turn-off device straight on the driver gate with the rppd in the turn-on leg only, slot 4's
    turn-on slowed; the worst case now touches (-0.6 ps at sf).
23. **Steps alternated 66 / 72 ps** (the chain's rise step 10% longer than its fall), which shortened
    the odd windows and starved P3. Fix: chain PMOS 7 to 8.5 um.
24. **Main lobes followed the P/N skew** (sf 1.13, fs 0.92, ss_hot 0.89): weakening P3's turn-on mended
    sf and fs but dropped ss_hot to 0.74. Fix: N3's turn-on through a weak 6 um PMOS into a 3 um wide
    rppd; 0.90-1.06 over seven corners.

25. **The shaper had no margin for its own wiring** (design review W1: 83.85% in band bare, 65.45%
    with the review's estimate, positive pulse at ss_cold). Each small pre-driver and its ramp
    formed an RC close to the window, so a few fF more cost the outer slots their swing. Fix: the
    schematic carries its wire estimate, the kit's cparasitic on each net at 0.15 fF/um
    of its route in the floorplan below, and the shaper was redrawn as sub-sheets (delay stage, tap,
    window gate, P and N pre-driver with its ramp, driver pair) and retuned with the estimate in.
    The working runs A-S below were made on the block bench with a scratch netlist of the same
    hierarchy (by hand, `signoff sim benches/blocks.toml blk_shaper --samples 0`, schematic,
    2026-12-24/25), and the pulse bench runs MH1-MS likewise with `signoff sim signoff/uwbtx.toml
    pulse`; run S is the circuit drawn, its sheets compared device by device with that netlist by a
    scratch script (equal: 270 devices, names, nets and sizes), before the pre-bias change of entry
    33, which moves only the wake transient.
    - From the old sizes with the estimate in (the previous session's run w0, not kept): ss_cold
      79.6 / 85.8% in band, positive / negative, with the hold-offs and footers of entry 26.
    - Taken: taps' first inverter 5 / 9 -> 6 / 11 um and second 8 / 14 -> 11 / 20 um; the chain's
      rppd 2.4 -> 1.8 um (steps 70-72 ps at tt, 97-103 ps at ss); slot 3's window stacks 7.3 ->
      9.8 um with its PMOS 2.5 / 10 um, so that P3 and N3 end on time; drivers 1.2x, N3 16 -> 19.2
      um; N2's turn-on PMOS 4.3 -> 5.5 um and N4's pre-driver as N2's (4.6 / 5 um, 1 x 1.8 um
      ramp, against 2 / 2.2 um and 1 x 4 um); the P2 and P4 pre-drivers' inverters skewed to their
      PMOS (2.8 / 7.2 and 2.55 / 7.5 um).
    - Run S, block bench, positive / negative: in band 96.9 / 96.1% at tt, 91.7 / 89.3 ss_cold,
      93.4 / 90.1 ss_hot, 88.8 / 88.2 ff_cold, 89.7 / 89.7 ff_hot; xcorr -0.978 to -0.991; pp
      303 / 300, 220 / 204, 193 / 174, 408 / 419, 368 / 371 mV; peak 6.35, 4.65, 4.8, 8.0, 7.95
      GHz; main lobes 0.95-1.00; each enable 0.82-0.84 of its window at the driver gate; worst
      overlap of neighbours +0.12 ps at tt (they touch), -0.3 to -6.1 ps elsewhere.
26. **Hold-offs on the wrong polarity and shared footers** (design review W3): each window gate's
    0.5 um hold-off PMOS was gated by the other family's enable, so it fought the stack while its
    own family fired. Fix: hold-off and stack clamp on the gate's own enable (pp for fp1, fn2, fp3,
    fn4; pn for the others), off while that family fires. The shared 24 um footers vnp and vnn
    (one node routed 80 um to four gates) became a 10 um footer in each gate, with a 0.5 um clamp
    on its stack node; idle driver gates move 28-72 mV (run S).
27. **X's pre-bias waited for CLK, and PRE could cut a pulse** (design review W5; benches 16 for the
    decks). Fix: xgate, a nand3 of PRE, q0 and cd, passes PRE to the fire gate and the POL flop's
    reset only while the chain is idle; the pre-bias is on only while RSTN is low and PRE is passed
    (pbon = nor2(RSTN, pregb)), so it is timed by the power gate's RC from EN. The shaper gains an
    RSTN port. Block bench (run S): the first pulse after wake within 0.74% of the settled one, X
    22-24 mV off VDDV/2 at the first pulse at ss; static current 101-150 uA.
28. **Two working variants of the previous session failed their operating point at ss_cold**
    ("Transient op failed, timestep too small"; runs not kept). xgate and the fire gate form a
    latch while PCLK is high; every bench starts with PCLK low, which defines it. None of runs A-S
    and none of the whole-macro runs below failed.
29. **Skewing the P3 pre-driver overlapped P3 with N4** (runs P, A; 6 / 17.5 um inverter): its slow
    fall kept P3 on 13-16 ps into N4; 7 / 14 um still 2-4 ps. Slowing N4's ramp to 3.6 um ended the
    overlap but left N4 0.68-0.76 of its window, under the architecture's 0.8 (run M). Fix: P3
    ended sooner through slot 3's window PMOS (1.25x), and N4 driven as N2 (entry 25).
30. **pp_50 at ss_hot stays short of the issue's 180 mV aim** (the specification's limit is 150):
    best 169.7 mV (run M, pulse bench), 159.7 mV as taken (run MS; 159.1 in run F5). The negative pulse is the
    smaller one (block, run S: 193 / 174 mV). Attempts, block bench at ss_hot, positive / negative:
    drivers 1.35x with pre-drivers 1.15x (run C) 176 / 162 against 181 / 172 before (run A), X's
    drain load and the slower gates ate the gain; everything after the window gates 1.3x (run F)
    156 / 145, the window gates could not drive the larger pre-drivers and the main lobes fell to
    0.68; slot 3 alone 1.25x (run G) 154 / 183, main lobes 0.73; a longer step (rppd 1.8 um, run
    K2) 192 / 180 and a larger N3 (run L1) 192 / 183, both taken. Run M's pulse bench read 169.7
    mV but 77.2% in band at ss_cold and enables 0.68 of their windows; run S trades 10 mV of it for
    87.2% and 0.82. What is left is the driver current per gate charge at 1.08 V and 85 C.
31. **The pulse bench reads 4-5 points in band and 0.3 GHz below the block bench at ss_cold** (run
    M: 82.4 -> 77.2%, 4.55 -> 4.25 GHz): ANT carries the shunt bank, the detector's coupling and the
    pad in the macro. Runs H1 (rppd 1.6 um), N (1.7 um) and M (1.8 um) read 79.9, 77.8 and 77.2%
    at ss_cold with pp 154.9, 158.0 and 169.7 mV at ss_hot; run S 87.2% and 4.35 GHz.

32. **Guard band: the wire estimate doubled** (run G2S, block bench on a copy of run S's netlist
    with every wire capacitor doubled, outside CI, `signoff sim benches/blocks.toml blk_shaper
    --samples 0`, schematic, 2026-12-25): ss_cold 87.65 / 87.52% in band, positive / negative,
    xcorr -0.993, pp 207 / 189 mV, peak 4.55 GHz, main lobes 1.04; ss_hot 89.41 / 88.59%, xcorr
    -0.993, pp 184 / 161 mV, main lobes 1.06; no overlap (-8.0 and -12.3 ps). The guard asks for 75%
    and -0.9. (Run G2 of the earlier sizes of run M read 75.00 / 85.57% at ss_cold.)

33. **The wake glitch counted as an extra pulse at 400 MHz** (run F2, `.ci/run` on a clean clone of
    409536e: pulse_400 at tt, 1 bit error, "extra outside windows 1"): with the pre-bias now on only
    between PRE's rise and RSTN's (0.6 ns at tt), X slewed from 0.17 to 0.38 V through the 0.6 kohm
    halves and kicked ANT through Cc by 41.3 mV at 7.0 ns, against the post script's threshold of
    41.3 mV (0.4 of the 400 MHz pulses' pp, lower since the shunt legs were widened). Fix: the
    pre-bias halves 1 x 2 -> 1 x 5 um of rppd (about 1.5 kohm). Runs by hand on copies (`signoff
    sim`, schematic): pulse_400 0 bit errors at tt, ss_cold and ff_cold, largest excursion before
    the burst 27.4, 22.2 and 34.3 mV (run PB); wake at tt and ss_hot 10.98 and 11.44 ns, ANT glitch
    17.2 and 16.2 mV (run PW); wake_warm at ss_hot 11.44 ns (run PWW); shaper block bench at ss_hot
    X 25.5 mV off VDDV/2 at the first pulse, which is 0.55% over the settled one (run PBB).

34. **The wire estimate was drawn with ideal capacitors** (xschem's parax_cap, a plain C): it did not
    follow the kit's capacitance corner or its mismatch draw, unlike the top level's cparasitic.
    Fix: every wire capacitor of the shaper's sheets is the kit's cparasitic (cap_cpara), its value
    and length label unchanged; the sheets' netlist compared device by device with run S's netlist
    so converted (equal: 270 devices). At the ss corners the estimate is now 1.1x, at ff 0.9x. Runs
    by hand on a copy (`signoff sim`, schematic): pulse bench at ss_cold 188.1 mV, 86.79 / 85.86% in
    band, xcorr -0.989; at ss_hot 159.1 mV, 88.75 / 86.74%, -0.984 (run FC; 190.2 and 159.6 mV
    before); block bench at ss_cold, ss_hot and ff_cold 89.1-93.1% in band, enables 0.82-0.84 of
    their windows, no overlap (run FCB).

### Floorplan of the drawn core (wire estimate)

The shaper's schematic carries the kit's cparasitic on each net, valued at 0.15 fF per um of its route in
this floorplan (the top of the 0.1-0.15 fF/um range of Metal1-2) with the length in a label beside it;
the kit scales cparasitic by its capacitance corner (1.1 at wcs, 0.9 at bcs) and draws it in mismatch.
The drawn core departs from it (shaper layout, "Drawn core"). About 150 x 60 um, mirrored about the chain: the P half
(P windows, P pre-drivers, PMOS drivers) above, the N half below, so that slot k's P and N paths see
the same routes to X.

```
  y  60 +--------+---------------------------------------+-----------+--------------+
        |        | windows fp1-fp4, P pre-drivers        | PMOS drv  |              |
        |        | (f 5 um, e 4 um, h 3 um)              | d1-d4 P   |              |
        |        |                     gp1-gp4 20 um --> |           |   Cc         |
     30 | POL    | chain s1..s10 (q 8 um, r 4 um)        |  X bus    |   34 x 34 um |
        | flop,  | taps t0..t4 (c 10 um, tp/tn/tz 20 um) |  60 um    |   on X       |
        | xgate, |  <-- cd 80 um back to xgate           |  RXT RXB  |              |
        | xfire  |                     gn1-gn4 20 um --> |  pre-bias |              |
        |        | windows fn1-fn4, N pre-drivers        | NMOS drv  |   WIN inv    |
      0 +--------+---------------------------------------+-----------+--------------+
        0       15                                      95          115            150 um
  pp, pn: 80 um each along both window rows; PCLK 10, pregb 10, q0 3, pol/polb 5, pbon 5,
  pbonb 10, WIN 5 um (the route to the detector is counted at the top level)
```

## shaper layout

Runs: `make layout`, `signoff run signoff/shaper.toml --only drc,lvs`, `signoff extract
signoff/shaper.toml` and `signoff sim signoff/shaper.toml shaper_pp --samples 0` (extracted core,
shaper alone into 50 ohm in parallel with 150 fF), 2026-12-25, working runs under /work/scratch (not
kept). Wiring is each net's extracted capacitance to every other net. Run V3 is the layout as
committed. Runs D1-D7 are the bench's deck run by hand with ngspice, to find a cause: D1 and D5
cells/shaper.spice at tt and ss_cold; D2 V3's extracted netlist at tt; D3 D2 without its wire
capacitors; D4 and D6 V3's netlist with pre_layout=1 at tt and ss_cold; D7 D2 with the chain's
rppd 2.25 um long.

### Drawn core

```
  y  50 +-------+--------------------------------------------------+---+
        |       | PMOS drivers d1-d4, a dummy at each end; X bar M5 |   |  Cc 34 x 34 um
        |  kit  | P path: slot 1 | slot 2 | slot 3 | slot 4 (17 um) |   |  (Metal5 on X,
     25 | cells | chain: s1-s5, then tap k + stage under slot k     | = |   TopMetal1 on
        | chain | N path: slot 1 | slot 2 | slot 3 | slot 4         |   |   ANT), nothing
        | head  | NMOS drivers d1-d4, dummies; X bar M5             |   |   under it
      0 +-------+--------------------------------------------------+---+
        0      40                                                  111 150 um
  slot: window gate | (P: F inverter, slot 3: WIN buffer) | output pair | ramp | tie
  left block: kit cells on the P path's VSS rail, chain s1-s5, pre-bias, X divider (NMOS row)
```

1. **The first cut's wiring was four to ten times the estimate** (146 / 120 mV at tt against the
   schematic's 311 / 324). Every terminal rose on its own Metal2 column across a 5-9 um channel,
   beside other columns and tracks: f 10-17 fF, h 6-25, g 11-22, taps 11-31, pp and pn 62-69. Fix:
   the core redrawn as gate-matrix slices (layout/shaper.tcl): P over N with one shared poly bar per
   gate in a 0.8 um gap, drains across the gap on Metal1, stacks on shared diffusion, the pre-driver
   beside its ramp and under or over its driver, taps under their slots, long nets on Metal3 and
   Metal4. Extracted now: f 1.9-3.1 fF, e 1.2-2.6, h 1.0-2.7, g 1.9-6.3, i1 and i2 1.1-2.0, tp
   4.8-5.0, tn 6.1-6.8, tz 2.5-3.4, c 4.0-4.1, pp and pn 17.5-18.7, X 51.7 (66.0 before). Core
   118 x 50 um, 154 x 50 um with Cc (7740 um2), against 193 x 69 um. Before that first cut, one pair
   of rows with one channel (386 x 38 um, 1158 fF of wiring against the estimate's 155) read 194 /
   115 mV at tt, and three bands with the gate path split across them (188 x 71 um) 40 / 29 mV.
2. **gp3 stays at 6.3 fF, over the 5 fF aim.** Slot 3's PMOS driver has 11 fingers, and each carries
   about 0.5 fF of its own: poly bar and finger ends over the well (VDDV), and the fringe from its
   stripes' Metal1 to the gate. Moving the bar 0.5 um off the VDDV rail took it from 6.9 fF. Kept.
3. **Metal1 stripes beside the rails carried half of f and e** (fp1 3.8 fF, 1.9 of it to VDDV, first
   redrawn cut). A drain's Metal1 ran its whole finger beside the source stripes. Fix: signal
   stripes contacted from the gap edge to their strap only (0.6 um, 1.3 and 2.0 um on i1 and i2);
   about 20 ohm more drain resistance. With the 0.8 um gap (1.6 before) and spaced tracks: fp1
   1.9 fF.
4. **pp and pn coupled 12.9 fF to each other** on tracks 0.6 um apart. Fix: their tracks 2.4 um
   apart, their columns 1 um apart; 4.2 fF left.
5. **pn shorted to tn0, DRC clean** (LVS: pp and pn unmatched): moving pn's Metal4 column onto tap
   0's via stack. Fix: the script registers every Metal4 column and stops when two nets' columns
   meet.
6. **Dummy loads on tn4 shorted to VSS** (LVS) through the right VSS strap drawn inside the core;
   **RXT's VDDV end open** (LVS), the VDDV strap began above it. Fix: straps 3.5 um past the core,
   the VDDV strap reaching down to RXT's head.
7. **Every finger of 7 um and 5 um devices drawn 0.5 um short** (LVS: XMNA W=6 against 7): Tcl's
   integer division, 7/2 = 3. Fix: widths divided as doubles.
8. **Magic DRC on the first redraw** (728 errors, none left): isolated landings under the minimum
   areas (Metal1 0.09, Metal2-4 0.144 um2), the 0.5 um rppd's 0.36 um heads, 0.02 um gaps between a
   stripe and its drop to the rail, and slot 3's N ramp (2.5 um) putting its tie onto slot 4 at a
   16 um pitch. Fix: 0.26 x 0.36 and 0.4 x 0.4 um landings, the heads widened, drops overlapping, a
   17 um pitch.
9. **Open: the extracted core misses 280 mV at tt, and the spec's 180 mV at ss_cold and ss_hot.**
   shaper_pp, extracted (run V3), positive / negative mV: tt 237.3 / 223.8, ss_cold 130.2 / 129.6,
   ss_hot 98.1 / 103.5, ff_cold 243.2 / 240.0, ff_hot 290.0 / 292.8. Schematic, same bench (D1, D5):
   tt 311.3 / 323.6, ss_cold 225.4 / 216.8. Cause, mostly not wiring: signoff runs extracted MOS
   with pre_layout=0, and the kit's model then drops the gate overlap and fringe it expects the
   extraction to add back; Magic adds less, so every gate node is lighter than in the schematic and
   the delay chain runs fast (c0 to c2: 57 ps a stage against 70 at tt, D2), the windows shrink and
   so does the pulse. The same netlist at tt (D2-D4): without any wiring 251.6 / 248.4 (the ceiling
   for any layout; the wiring costs 6-10%), with pre_layout=1 278.5 / 276.9 (chain 77 ps a stage);
   at ss_cold with pre_layout=1 (D6) 178.8 / 166.8. With the chain's rppd at 2.25 um in place of 1.8
   (D7, extracted, tt) 270.7 / 269.4 at 61 ps a stage. Not fixed in the layout: it needs the
   schematic retuned on extracted runs (chain step, then the ramps), or pre_layout kept at 1 for
   Magic's extraction; capacitance drawn only to slow the chain would hide a device from the
   schematic.
10. **The sign-off now runs the project's own extracted netlist** (`make pex`: Magic's, from
    `signoff extract layout/extract.toml`, with pre_layout=1 on each transistor; signoff/shaper.toml
    names it as extracted, and its pex check matches it with the schematic). Cause: with
    pre_layout=0 the kit's model shortens the gate overlap (lov 29.4 nm less 9 nm for the lv NMOS)
    for an extractor to add back, and Magic adds about 0.1 fF between gate and drain of a 12.5 um
    inverter against about 1.8 fF taken out. shaper_pp on it (run O, `signoff run
    signoff/shaper.toml`, 2026-12-25), smallest pp: tt 278.5, ss_cold 166.7, ss_hot 142.8, ff_cold
    379.9, ff_hot 339.9 mV against 180; the schematic with its wire estimate (run S5, same bench)
    reads 311.3, 216.8, 184.9, 421.2 and 381.3. The row misses at ss_cold and ss_hot: pending
    (shaper:spec:shaper_pp), and signoff/uwbtx.toml keeps the shaper's schematic until it holds.
11. **A retune for ss on the extracted core, explored** (C2 taken, entry 12; runs B0-C4: shaper_pp's deck by
    hand with ngspice on copies of V3's extracted netlist with pre_layout=1, widths scaled in the
    netlist with their diffusion, wiring not re-extracted; 2026-12-25, /work/scratch/tune, not
    kept; pp positive / negative in mV, peak from this bench's 2 ns window). Base (B0): ss_hot
    146.5 / 142.8, ss_cold 178.8 / 166.7, ff_cold 379.9 / 405.8. Cause: at ss the driver gates do
    not reach VDDV within their windows (slots 2-4 peak at 835-905 mV of 1080, ss_hot): the window
    gates' stacks and the ramps' turn-on legs are too weak for the extracted loads.
    - Single changes at ss_hot: drivers 1.25x (S1, +38.9 um) 136.9 / 125.8, their gates slower;
      turn-on legs 1.3x (S2, +11.1 um) 167.7 / 182.4, +2.2 mV/um, the best per um; P pre-drivers'
      inverters 1.3x (S5, +13.9 um) 109.9 / 126.3, f overloaded; window gates 1.3x (S6, +86.5 um)
      196.5 / 187.3; their NMOS stacks alone in slots 2-4 1.3x (S7, +46.6 um) 234.4 / 215.1, +1.6
      mV/um, windows wider (peak -0.15 to -0.2 GHz); ramps 0.7x long (S3) 157.8 / 150.1; chain
      rppd 2.0 um (S4) 173.0 / 159.6, peak -0.15 GHz.
    - Proposed (C2, +34.4 um): turn-on legs 1.3x in every slot (P pre-driver wn 2.35 / 5.45 / 11.7
      / 4.15 um, N pre-driver wp 3.1 / 7.15 / 7.8 / 6.5 um) and slots 2-4's window stacks 1.15x (wn
      8.05, slot 3 11.27, wf 11.5 um). ss_hot 226.1 / 226.1, ss_cold 255.0 / 256.8, tt 340.7 /
      354.5, ff_cold 442.3 / 481.6 (schematic 421.2 / 456.6); xcorr -0.962, -0.963, -0.949, -0.947
      (B0 -0.892 at ss_hot); in band 85.7-87.7% at ss. S2 with S6 (C1, +97.6 um): ss_hot 219.6 /
      226.0, ss_cold 249.2 / 257.5.
    - Open, the spectral peak: the extracted chain steps 107 ps at ss_hot and 110.5 ps at ss_cold,
      and this bench reads 4.20 / 4.25 GHz at ss_cold on B0 against 4.60 / 4.80 on the schematic
      (SCH); C2 takes it to 4.10 / 4.15. A 1.44 um chain rppd with every stack 1.3x and slots 1-2's
      ramps 0.7x (C4) reads 4.30 / 4.40 GHz and 268.0 / 260.7 mV at ss_cold, but P2 starves at
      ss_hot (84 ps, 853 mV; xcorr -0.872); at 1.26 um (C3) slots 1-2 fail (xcorr -0.80).
    - Not run: ff_hot, the macro's pulse and energy benches, mismatch, and a redraw with its
      extraction; the wider stacks must still fit the 17 um slot pitch.
12. **The retune taken (C2) and the macro on the drawn core** (run X1: `signoff run
    signoff/uwbtx.toml` by hand with the shaper's extracted netlist, 2026-12-25; run R1:
    `signoff run signoff/shaper.toml`). Schematic and layout both changed: turn-on legs 1.3x (P
    pre-drivers' wn 2.35 / 5.45 / 11.7 / 4.15 um, N pre-drivers' wp 3.1 / 7.15 / 7.8 / 6.5 um),
    slots 2-4's window stacks 8.05 um (slot 3 11.25) and their footers 11.55 um (C2's 11.27 and
    11.5 rounded to the 5 nm finger grid). R1, shaper_pp's smallest pp: tt 340.3, ss_cold 254.5,
    ss_hot 225.6, ff_cold 442.0, ff_hot 402.1 mV (limit 180). X1, the macro: pp_50 190.6-417.3 mV,
    xcorr -0.970 to -0.984, energy 4.77 pJ (4.09 on F5's schematic), wake 10.79-11.66 ns, det_step
    4.18 mV at ss_hot, every row met but two. In band 77.05 / 77.99% at ss_cold / ss_hot (spectral
    peak 3.8 / 3.9 GHz), over the limit of 75 and under the aim of 80 and the stretch of 85
    (inband_aim in signoff/pending): the drawn chain steps 107-110 ps at ss. The misses: ratio_400
    0.335 at ss_cold, fixed in shunt 6; sleep_entry gave no value, its deck probing the drivers by
    name (benches 21). The POL fault was not caught: its schematic patch no longer reached the
    simulated shaper (benches 22).
    The schematic's block bench with the retuned sizes (run BS1, `signoff sim benches/blocks.toml
    blk_shaper --corner tt`, wire estimate in): pp 352.8 / 357.5 mV, drivers' peak currents P1-P4
    1.50 / 3.31 / 5.14 / 3.42 mA, N1-N4 1.57 / 3.89 / 5.77 / 3.88 mA (on the shaper's sheet).

## pwrgate

1. **Power-good alone let RSTN rise early.** A NAND of VDDV and EN with a weak NMOS trips near 0.7 VDD,
   so RSTN rose 0.3-0.4 ns before VDDV reached 0.9 VDD at every corner (ff_hot: RSTN at 2.05 ns, VDDV
   good at 2.36 ns). Cause: a VDD-powered gate cannot trip at 0.9 VDD (second review of the plan, case
   3). Fix: RSTN also waits for an RC delay on VDD (rppd into a MIM capacitor) sized at about 1.3 times
   the rail's ramp; margins 0.41-1.31 ns from a discharged rail, 1.33-2.56 ns from 0.7 VDD.
2. **A MOS-capacitor delay moved the wrong way over corners** (1.72 ns at ss_cold, 2.54 ns at ff_hot,
   shortest where the ramp is longest). At ss_cold VDD - |Vtp| is near the inverter's trip point, so
   the PMOS capacitor stays depleted and small. Fix: a MIM capacitor, linear; the delay-to-ramp ratio
   is then 1.18-1.37 at every corner.
3. **A slow input into an inv_1 added delay at ss_cold** (RC node at VDD/2 at 3.80 ns, RSTN at 4.86 ns):
   the trip point sits below VDD/2 where the RC slope is shallow. Kept, and the delay resistor sized
   with it included.

4. **Crossings: RSTN rose with VDDV at 0.9 VDD at x_ss_bcs** (0.003 ns early) and 0.08 ns after it at
   x_ff_hot_lv (pwrgate block bench): the RC delay tracks the passives, not the header. Fix: a
   comparator of VDDV against a fraction of VDD (two rhigh dividers of equal length), on from EN until
   RSTN rises, with RSTN latched until EN falls; margins 0.25-1.10 ns from a discharged rail.
5. **The comparator's dividers lagged VDDV by 1.1 ns and drew 106 uA awake**. Fix: 12 um strings and a
   tail switched off once RSTN rises.
6. **Power-good blipped at the second wake**: the dividers start from 0 V at enable. Fix: 14 fF across
   the reference resistor.

## clkdiv

1. **A negative pulse width in the block bench** (min_high_ns = -1.28 at tt): the last pulse's fall lay
   past the end of the run, and the failed measure kept its old value. Fix: the bench counts completed
   pulses and stops after the last fall.

2. **RATE and PEN taken only at the counter's wrap** (first cut's review, V1 and C4): the shunt followed
   the RATE pins, so after a change 0-7 pulses left at 400 MHz spacing with the 50 MHz amplitude, and the
   first pulse came 1-8 CLK rises after PEN. Fix: PEN rising restarts the count (first pulse one CLK
   rise after PEN is sampled); a registered RATEQ, loaded only while idle or on a due rise that sends no
   pulse, sets both the divide ratio and the shunt.
3. **The divider was most of every deck's time** (benches 9 and 10): 12 flip-flops, 640 of the
   macro's 948 MOS, clocked at 400 MHz. With the divider replaced by ideal sources, 80 ns of the pulse
   deck took 19.7 s against 94.0 s (runs by hand at tt, 2026-12-24). Fix: 7 flip-flops, 390 MOS.
   - PEN, the sequencer's registered output after its hold gate, gates the count and the fire
     directly. The first pulse leaves on the first CLK rise that sees PEN high, one rise earlier
     than before (LATENCY 1 in the Makefile).
   - RATEQ loads only while PEN is low. The sequencer holds PEN low for 2 CLK around every RATE
     change, so the divider's compare of RATE against RATEQ and its registered copy of RATE went.
     RATE needs no hold gate, since it never moves on the rise that raises PEN.
   - PRE and RATEQ come straight from the flip-flops.
   - Block bench at tt: L 0; counts 2/4/8/16; PCLK 1.224-1.226 ns high. A RATE change with PEN high
     leaves RATEQ at 1.187 V or more through the burst, with 20 pulses at 400 MHz spacing. RATEQ loads
     1.60 ns after PEN falls.

## shunt

1. **rsil legs moved the ratios over temperature** (0.77 / 0.58 / 0.42 at ss_hot, 0.63 / 0.41 / 0.28 at
   ff_cold against 0.707 / 0.5 / 0.354): rsil changes by about +-18% over -40..85 C. Fix: rppd legs,
   nearly flat over temperature.

2. **Legs sized from R alone read 5-8% high** (0.741 / 0.537 / 0.381 at tt, shunt block bench with
   284 fF on ANT at 5.74 GHz). Fix: legs sized from simulated ratios at each corner's pulse frequency;
   0.704 / 0.496 / 0.350 at tt, 2.9% worst at ss_hot.
3. **A switch share of 15% at ss_hot does not fit the ANT budget**: it needs about 320 um of switch and
   218 fF on ANT, and costs 6-9% of pp_50. The 94 fF design was kept, its switches 28% of their legs at
   ss_hot; at a fixed pulse frequency the rppd's spread, not the switch, sets the ratios' spread.
4. **A 41 mV kick on ANT when RATEQ loaded 11** (pulse_400 at tt): the decoder drove 34-64 um switch
   gates with 50 ps edges through their overlap capacitance, and the post script counted the kick as an
   extra pulse. Fix: 4 kohm of rppd in series with each switch gate.
5. **The ratios rose 3-4% with the retuned shaper** (run F1, `.ci/run` on a clean clone of 6d6b65e,
   ratio bench: ratio_200 0.513-0.533 and ratio_400 0.366-0.379 over the corners, both over their
   limits at ff_cold and ff_hot; 0.726 / 0.518 / 0.368 at tt): the new pulse is shorter and its
   source stiffer, so the same legs take less of it. Fix: the legs' rppd widened 6 -> 6.9, 8 -> 8.9
   and 12 -> 13.1 um, switches unchanged (their off capacitance stays 94 fF). Ratio bench (run RT1,
   `signoff sim signoff/uwbtx.toml ratio` by hand, schematic): 0.702 / 0.492 / 0.348 at tt, 0.697 /
   0.492 / 0.348 at ss_cold, 0.705 / 0.499 / 0.352 at ss_hot, 0.715 / 0.506 / 0.357 at ff_cold,
   0.717 / 0.509 / 0.360 at ff_hot. Each switch is now about 29-31% of its leg at ss_hot.
6. **ratio_400 0.335 at ss_cold with the drawn shaper** (run X1; limit 0.3359): its pulse peaks
   lower at ss (3.8 GHz), where the pad capacitance shunts less. Fix: leg 3's rppd 13.1 -> 12.0 um
   wide (runs RA, `signoff sim signoff/uwbtx.toml ratio` by hand, extracted shaper: ratio_400
   0.340-0.358), which left ratio_200 at 0.476 at ss_cold (limit 0.475); then leg 2's 8.9 -> 8.4
   um. Runs RB (same bench): ratio_100 / 200 / 400 0.698 / 0.492 / 0.350 at tt, 0.686 / 0.484 /
   0.344 at ss_cold, 0.712 / 0.507 / 0.361 at ff_hot; ss_hot and ff_cold were run on RA only.

## peakdet

1. **Hold capacitor not settled after 8 windows** (steps 9.4 / 3.9 / 2.5 mV at tt with a 100 fF hold
   reset to VSS): the follower cannot charge 100 fF from 0 V within 8 windows. Fix: reset to a replica
   of the follower's rest level, and a hold of about 40 fF.
2. **Bias took about 20 ns to settle** with the hold's bottom plate on the replica node and a decoupling
   capacitor. Fix: hold to VSS, reset switch to the replica node.
3. **Sample gain fell from 0.23 to 0.05 with WIN 30 ps later** in the block bench: while WIN closes on
   the falling side of the lobe, the switch's channel charge and the sink pull the hold down. Partly
   mended by gating the sink off during the window, a dummy switch and a 0.5 um switch; still the cause
   of the det_step misses at ss_hot and ss_cold in the first pass.
4. **The inverted-WIN edge kicked the follower's source by about 80 mV** with the sink gated on its
   drain side. Fix: the sink is gated on its source side.

5. **Second pass: the bench's WIN rose after the lobe's peak** with a guessed buffer delay, and DET
   rose as the amplitude fell. Fix: the block bench tunes WIN's delay per corner and prints the
   window's lead and lag on the peak.
6. **Gating the sink on its source side did not stop it**: charge left on the sink's source kept it
   pulling through the window, hardest at the lobe's peak at ss_hot (its gate edge kicked that node to
   -0.1 V). Fix: the sink stays on whenever TEST = 1, and the sample is a linear average of the lobe.
7. **The dummy switch pumped the hold capacitor** by about +20 mV after each window, its gate on the
   slow inverted WIN. Removed.
8. **The first gain stage gave a gain of about 1**, its pair in strong inversion. Fix: W/L of 50.
9. **Droop came from the reset switch leaking the hold to the rest level** (zero droop with no reset
   switch). Fix: a T-switch whose middle node an inverted DRST holds at the follower's output.
10. **A rectifier with the sink switched on its drain side depended on the pulse rate**: the switch's
    charge kicked the follower's source at each window, and the 50 -> 100 MHz step at ss_hot fell to
    about 0. Abandoned.
11. **DET went above 0.9 V at ff_cold** with larger loads on the gain stage. Fix: 8 um loads and a
    wider output follower.

12. **Crossings: 2.85 mV at x_ss_bcs**: the gain stage loses gain with fast resistors at 85 C. Fix:
    9.5 um loads and a 30 um output follower; 3.40 mV there.
13. **The sample needs WIN within about 20 ps of the main lobe's centre**: with WIN 40 ps early or late
    the smallest step reads -1.5 to 3.6 mV (block bench, seven points): the follower is averaged over a
    94 ps window and the main lobe is about 58 ps wide. A rectifying follower in weak inversion read
    1-2.5 mV and was abandoned; an RF gain stage ahead of it would change the architecture. Kept: the
    shaper's WIN centred on the lobe.

Runs P0-P8 below are the peak detector's block bench at the corner named, schematic; P0 by
`signoff sim`, P1-P8 by hand on edited copies of its run folder (not kept). Figures are the smallest
step, WIN centred / 40 ps early / 40 ps late, in mV.

14. **WIN's 15 fF route takes det_step under its limit at ss_hot** (run D1: det bench at ss_hot, schematic,
    WIN's wire load at 15 fF on a copy of the top level: 2.40 mV, DET 659.0 / 653.4 / 649.1 / 646.7 mV;
    the sign-off reads 4.50 mV with 4 fF). The block bench at P0 reads 4.62 / 2.50 / 2.16 at ss_hot and
    7.59 / 0.22 / -1.53 at ff_cold: at ff_cold the window is 73 ps wide, so 40 ps late it opens after the
    lobe's peak and averages the side lobe. Not fixed; det_win_margin stays pending.
15. **A reference hold alone changes nothing** (P1, ss_hot: 4.51 / 2.50 / 2.42): a second follower on a
    tap to VSS, sampled by WIN onto a matched hold that the gain stage reads in place of r, cancels kicks
    and creep, but the sample stays a linear average of the window.
16. **A rectifying follower behind the WIN switch stays linear** (ss_hot, with the reference hold). Sink
    cut to 2.4 uA (P2): 2.67 / 2.20 / 0.74; with a complementary switch (P3): 2.81 / 2.50 / 0.69. Cause:
    the 0.5 um switch's edges kick the follower's source 40-50 mV above its rest, which turns it off for
    much of the window, and the switch's 2-3 kohm (estimate) with the follower's Cgs leaves the hold a filtered
    copy of s. The follower's source on the hold with WIN in its drain (P4: 2.78 / -0.13 / 3.36) fails at
    each close: WIN's fall pulls the drain node 70 mV under the hold, and the follower discharges the
    hold backwards.
17. **A windowed charge integrator holds one side at a time** (an NMOS in weak inversion, WIN as its
    cascode onto the hold, reset to its own bias, a matched reference branch). WIN alone (P5): ss_hot
    4.45 / 0.17 / 5.07, ff_cold 9.90 / -6.64 / 5.00. With a second cascode on WIN through a kit buf_1
    (P6): ss_hot 3.87 / 4.83 / 1.66, ff_cold 8.83 / 5.08 / 0.18. Half-strength stretch, 4 um
    transconductor (P7): ss_hot 3.90 / 4.19 / 2.14, ff_cold 6.45 / 1.02 / 1.00; with 14 um loads (P8):
    ss_hot 5.12 / 5.47 / 2.83, ff_cold 3.25 / 0.66 / 0.67, DET 0.93-0.95 V at ff_cold. Cause: at the
    bench's 150 mV pp, the 400 MHz main lobe reaches 21 mV at the gate, under nUt (26 mV cold, 42 mV
    hot). A one-transistor rectifier is then nearly linear, and a window that holds a side lobe
    cancels the main lobe's share. A hand model of the stand-in pulse puts the best such rectifier
    (the log of the window's mean of exp(v/nUt)) at 3.9 mV on the gate at ss_hot and 2.5 mV at ff_cold
    for the smallest step, 40 ps off. In the macro P7 fails outright (run D2: det bench at ss_hot,
    schematic, WIN at 15 fF, on a copy: -2.74 mV, DET 627.8 / 630.5 / 630.0 / 628.9 mV); cause not
    found (the block bench reads 200 ns after DRST, the macro 15 ns after the 8th pulse). Kept: entry
    13's sample. Open: gain ahead of the rectifier (an
    architecture change), or WIN's driver and the switch at the detector's end (the review's other fix).
18. **A stronger WIN driver in the shaper costs P3** (det bench at ss_hot, schematic, `signoff sim` on
    copies with the retuned shaper of shaper 25, 2026-12-25): with WIN's route at 4 fF det_step reads
    4.15 mV (run DS, DET 680.6 / 669.5 / 662.7 / 658.6 mV); at 15 fF 1.26 mV (run DS15). A 4.5 / 9 um
    WIN inverter on the P3 pre-driver's node reads 3.51 mV at 15 fF (run DSW15), but that node then
    carries 15 fF more and P3's peak current falls from 2.90 to 2.54 mA at ss_hot (block bench, run
    SWb; positive pp 193 -> 177 mV). WIN from the P3 pre-driver's inverter through a 1.5 / 3 and a 4.5
    / 9 um inverter (run SEb) rose 21 ps later at tt and did not reach VDDV/2 at ss_hot. Kept: the
    1.5 / 3 um inverter and the 4 fF route; det_win_margin stays pending with this entry and entries
    14-17 as its attempts.

Review W2, second round (2026-12-25): gain ahead of the rectifier. Runs P9 are the block bench
(`signoff sim`, schematic) on a candidate netlist copied over cells/peakdet.spice for the run and
restored after; D3 and D4 the det bench at ss_hot on that candidate, WIN's route at 4 fF and, on a
copy of the run folder, 15 fF. Runs Q are a scratch copy of the block bench with the five groups at
5 ns spacing, reading the hold against its reference as well as DET (it reads P0's DET within 0.1 mV
at ss_hot). Figures are the smallest step, WIN centred / 40 ps early / 40 ps late, in mV.

19. **Two RF stages give a gain of 1.4 to 1.9 from ANT to the rectifier, and no more fits.** Two
    AC-coupled common-source stages (2 um, 75-150 uA each, rhigh loads biased at a ratio of a
    replica diode's current) read 1.8-1.9 at 4.3 GHz at ss_hot and 1.5 at 7.8 GHz at ff_cold (AC
    sweeps); in the Q runs the stage-2 main lobe is 126 / 92 / 68 / 48 mV for the four settings at
    ss_hot. The 4.9 fF tap loses half of ANT to M1's gate, and a third stage would clip at ff_cold
    in the macro (ANT 411 mV pp). With this gain the hand model of entry 17 on the stage-2 waveform,
    over WIN or WIN one kit buffer later (230 ps at ss_hot), gives 9.9 mV (nUt) or 12.0 mV (Ut) for
    the smallest step at the hold, -40, 0 and +40 ps alike. The window's mean of exp(v/nUt),
    integrated without the logarithm, is as insensitive to WIN's position but spans 11:1 (ss_hot) to
    33:1 (ff_cold) across the settings.
20. **A follower behind a series switch still averages** (Q1, Q2: the gain stages, an NMOS follower
    and three 0.5-1 um switches on WIN, WIN + 1 and + 2 buffers). With a 2.8 uA sink the sink takes
    30 mV a window off the hold; the equilibrium then needs about 75 uA through the 1.5-3 kohm switch
    at the lobe, far above nUt / Rsw, and the sample is the window's linear mean: 1.1 mV. With a
    0.75 uA sink the switches' rising edges lift the follower's source 60-80 mV, which the sink
    cannot pull back within the window; the follower is off through the lobe: 0.4 mV.
21. **The block bench's WIN tolerates about 2.5 fF more load** (Q3): a buffer, a nor2 and a 0.5 um
    switch on WIN (about 4 fF) kept the stand-in WIN under 0.55 V at ss_hot, and the bench's
    calibration failed. Gating the follower's drain with a PMOS instead would leave that drain's 2 fF at
    VDDV once the window closes, to leak into the hold whenever the follower conducts at rest.
22. **A weak-inversion PMOS switch as the rectifier holds only at ss_hot** (P9: the two stages,
    stage 2 AC-coupled to a node biased at VX, the source voltage of a 10x PMOS with its gate at VSS;
    three 0.5 um PMOS switches from that node onto the hold, gates WIN inverted, one and two kit
    buffers later; the hold reset to VX). The switch carries exp(v/Ut) both ways, so the hold
    settles at Ut ln(mean of exp(v/Ut)) with no sink. ss_hot 5.25 / 5.75 / 4.23, DET 631.3 / 607.9 /
    597.4 / 592.2 mV, droop -0.02 mV / 100 ns, 279 uA in test mode, 0.23 uA with TEST = 0;
    ff_cold 3.48 / 2.76 / -0.73, 553 uA; tt -19.5 / -20.1 / -17.5 (DET 621.0 / 640.5 / 646.9 /
    648.3 mV); det bench at ss_hot -24.39 mV (D3, DET 511.1 / 535.5 / 554.5 / 567.5 mV) and -10.21 mV
    at 15 fF (D4). Causes: the switch conducts 0.1-2 uA (33 mV per e-fold at ff_cold, moderate
    inversion, against Ut's 20 mV), so a window moves the hold 1-3 mV while each gate edge kicks it
    15-20 mV through the overlap (0.2 fC); both scale with the switch's width. In the macro the
    0.5 um PMOS reset does not pull the hold to VX at 0.5 V within one CLK (hold 410 mV against
    500 mV after DRST), so each setting starts where the last ended and DET climbs. At ff_cold
    the late window's switch is on 10-15 ps after the stage-2 peak (ANT's peak + 18 ps). Not kept.
23. **A delay in the signal path does not rescue P9 at ff_cold** (Q: about 6 kohm of rhigh at M2's
    gate). The stage-2 peak moves into the late window, but the switch then carries about 2 uA at
    74 mV forward and the window's opening kick drops the hold 17 mV: 1.0 / 0.9 / -0.6.
24. **A follower with its gate parked between windows needs its pass device near a rail** (Q: the
    follower's gate passed from an AC-coupled copy of stage 2 by PMOS switches and clamped low
    outside the window; no sink; a matched reference path). At 0.6 V the PMOS pass does not turn
    on at ss_hot (|Vt| 0.55-0.6 V with the body at VDDV) and the pass gates' edges drive the gate to
    -190 mV; at 0.95 V the three-high 0.5 um clamp is slow and the pass gates' rising edges lift the
    follower's gate 0.2 V above the signal after each window, so both holds climb to about 0.65 V
    within the first setting. Not finished.
25. **Not fixed; what the runs show is needed.** (a) Gain: two stages, by entry 19, and no more.
    (b) A rectifier on the hold itself whose charge per window (about C nUt) is large against its own
    switching charge: a follower qualifies, a weak switch does not (entry 22). (c) A window that
    stops the follower without a series switch, a floating drain or a disturbed amplifier output:
    the open way is entry 24's parked gate fed from a buffered copy of the signal near VDDV, with a
    matched reference path so that kicks and creep cancel, and a reset that is strong at the hold's
    level. (d) At ff_cold the signal reaches the rectifier 18 ps after ANT's peak, and WIN 40 ps late
    rises 3 ps after it; a WIN 20-30 ps earlier and as much wider, from the shaper (slot 2's
    pre-driver, for one), would give the detector its turn-on time. That is a change to the shaper,
    not made here. Kept: entry 13's sample; det_win_margin stays pending with entries 14-25.

## benches and simulation

1. **A pulse bench run took over 15 minutes** at tt (360 ns, 10 ps maximum step): the deck's XSPICE
   bridges made ngspice force trtol to 1, and the 10 ps maximum step held the step small between pulses
   too. Fix: `set xtrtol=7` for every deck (the [spice] init of the sign-off configuration) and a 50 ps
   maximum step; about 3.8 times fewer iterations. Against a 2 ps maximum step, gear with reltol 1e-4
   then reads the pulse 2% low in pp and within 0.3 points in band; reltol 1e-3 read it 8% low and was
   not taken (runs by hand on a 38 ns cut of the pulse deck at tt).
2. **The planted fault "POL latch closing on the wrong PCLK edge" was not caught** (bit_errors 0 at tt,
   cross-correlation -0.77): the bench's pattern source moved DATA just after each pulse-clock fall, a
   whole period before the next rise, so a latch open while PCLK is high still took the right bit in
   time for the main lobe. Cause: the bench tested setup only. Fix: each next bit is launched on the
   pulse-clock rise that fires the current one, as a controller clocked by that edge would: a latch
   that closed on the rise holds its bit, one open in the wrong phase does not. A first try put a
   150 ps delay in the Verilog pattern source (and then in the XSPICE bridge before it); in both, DATA
   still moved only after the next pulse-clock fall (probed by hand at tt: DATA at 15.18 ns for a rise
   at 13.84 ns and a fall at 15.06 ns). The launch is now a kit flip-flop in the bench deck, clocked
   by the pulse clock. **Still not caught** with it (pulse bench at tt on a patched copy): the pulses
   come out misshapen (cross-correlation -0.63) but each reads its own polarity, because the chain
   fires the drivers 0.4-0.8 ns after the rise, after the open latch has already passed the next bit.
   The fault stands in signoff/pending.
3. **The pulse bench read 6 bit errors at tt on a burst whose pulses were right** (second-pass shaper,
   whole sign-off run of this tree): the first decision rule took a pulse's polarity from its largest
   excursion, and the shaper's negative pulse has a weak main lobe (-120 mV against side lobes of
   +118 mV; the positive pulse's is +173 against -107), so some negative pulses read positive, while
   their cross-correlation with the positive ones was -0.95. Cause: the rule, not the burst. Fix: BPSK
   is decided as a correlation receiver would, against the burst's own positive pulse, at the lag of
   largest correlation within a third of a period (the negative pulse comes about 40 ps later than
   the positive at tt); the template's own main lobe sets the absolute polarity, so a burst sent
   inverted or stuck still reads wrong (tests/test_pulsemeas.tcl holds both cases). With it, tt reads 0
   errors, and ss_hot and ss_cold read 16: there the positive pulse's largest lobe is negative, a real
   miss, listed in signoff/pending.

4. **A second Icarus image in one deck saw no ports** (pulse_400 at tt: "mismatched XSPICE/co-simulator
   input counts: 1/0" for the controller beside the sequencer). Cause: ngspice runs one Icarus image a
   deck. Fix: benches/bench_top.v holds the product's sequencer and the bench's controller in one image;
   the two meet only through the deck's pin drivers.
5. **Each bit left one pulse late** (pulse_400 at tt, 8 bit errors): the controller assumed 3 CLK rises
   from the sequencer's sampling of PEN_IN to the first pulse; the divider's restart gives 2. Fix:
   LATENCY 2 in the Makefile, the figure of the datasheet's pin timing.
6. **reltol 1e-3 read the slow corner's pulses 11-21% low** (wake bench at ss_hot: pulses 147-166 mV
   against 180-187 mV at 1e-4, so the first good pulse moved from 11.5 to 31.5 ns). It had been taken to
   cut the det bench's 21.5 minutes at tt (about 150 time steps a CLK period, most of the time in the PSP
   models' load), after the pulse bench at tt read pp only 1.3% low with it. Every deck keeps 1e-4; the
   CI time stays over its aim (signoff/pending).
7. **The POL fault is caught now** (pulse bench at tt on a patched copy: 6 bit errors, xcorr -0.74). With
   the POL flip-flop clocked on the PCLK fall, each pulse carries the bit before it; the controller
   holds each bit from the CLK fall before its firing rise to the fall before the next one.
8. **The det bench timed out at ss_cold in the clean-clone run** (run C: not finished after signoff's
   30 minutes, with eight runs and a crossings run sharing 8 cores). Fix: the det bench has 60 minutes
   (signoff/uwbtx.toml); its figures at ss_cold come from a run by hand (run D, README).
9. **CI ran 6168 s on 8 cores** (the tracker's clean-clone CI of 3e98bbb; aim 30 minutes and 200
   CPU-minutes). Where the time goes, measured at tt with ngspice `rusage all` on edited copies of the
   det deck's run folder, over its first 40-80 ns (runs by hand, 2026-12-24). The 40 and 60 ns runs
   used the netlists of an earlier run (a 616-MOS divider, 902 MOS in all); the 80 ns runs used this
   tree's:
   - Device load is 87-89% of the analysis time, about 5 us a PSP device an iteration. The divider
     holds 640 of the macro's 948 MOS (12 kit flip-flops of 34 devices, clocked at 400 MHz).
   - Divider removed (a test only): load time 8.1 s against 54.1 s; CLK stopped: 2938 iterations
     against 10249. The divider and its clock are the cost, not the pulse.
   - Small effect, iterations over the first 60 ns: a 200 ps maximum step, under 1%; a bond wire of
     1 fH, 6% fewer; both, 10% fewer. Over 40 ns: method trap, 22% fewer; a sine clock source, 6%
     fewer. None was judged for accuracy.
   - chgtol 1e-13 at reltol 1e-4: 39% fewer iterations over 40 ns of the det deck, but the pulse
     bench (`signoff sim` on a copy of this tree) read pp 278.8 mV at tt (295.6 in run C) and 152.8 mV
     at ss_hot (176.2); chgtol 1e-12 missed xcorr at tt (-0.895). Not kept: the shaper's small
     nodes need the tight charge floor.
   - A leaner divider (a sketch, not in the product): 8 kit flip-flops of 32 devices, RATEQ loaded
     only while PEN is sampled low, the count held at 0 while idle and fired where its bits under the
     rate's mask are 0. Over 80 ns of the det deck at tt it took 76.6 s against 121.5 s, with the same
     PCLK rises (51.35 and 71.35 ns) and ANT pp 300.9 against 301.4 mV. It drops the divider's own
     handling of a RATE change inside a burst, which the sequencer already prevents.
   - The det bench's frames are 72 CLK at every setting because the architecture reads DET a fixed
     count after DRST. With the sampling switch closed by WIN, a read a fixed count after each
     setting's 8th pulse would equalise the same droop, and would cut the deck from 755 to about
     460 ns; this is an architecture change and needs its review.
   - Estimate with both, with 6 bits in the pulse bench and shorter wake records: about 200
     CPU-minutes, still at the aim. Not built yet; ci_time stays listed.
10. **CI time, the mend** (runs by hand with `signoff sim ... --corner tt`, about eight at once on 8
    cores, 2026-12-24; user time of each run):
    - Method trap at reltol 1e-4: the pulse bench (8 bits, earlier divider) read pp 296.1 / 176.6 mV,
      in band 93.76 / 83.03%, xcorr -0.9794 / -0.9855 at tt / ss_hot, against gear's 295.6 / 176.2 mV,
      93.7 / 83.1% and -0.979 / -0.985 (run C); 349 s against 444 s at tt. Kept.
    - Trap at a looser reltol, pulse bench at ss_hot: 3e-4 read pp 171.3 mV and the drivers' peak
      2.58 mA; 1e-3 read 159.9 mV and 2.43 mA. Not kept: a 3-9% low pp is a numerical error.
    - Divider of 7 flip-flops and 390 MOS (clkdiv 3). Of 80 ns of the pulse deck at tt, 94.0 s; the
      same with the divider replaced by ideal sources, 19.7 s.
    - Benches cut to what their rows need: the pulse bench to 6 bits (100110, 156 ns); the wake
      records to 5 pulses (103 ns), the settled level the median of the last 3; the energy bench to
      16 settled pulses of 24 (95 ns); rate_step to 4 pulses after the change (112 ns).
    - Det frames of 16 + 7N CLK, DET read 9 CLK after each setting's 8th pulse (458 ns, from 755).
      At tt the four DET levels moved by 0.05 mV or less against the 72-CLK frames (796.05 / 768.13 /
      749.21 / 737.29 mV against 796.05 / 768.14 / 749.26 / 737.29), so the hold's droop does not
      set the steps; with the shunt fault, det_step read -0.056 mV (fails, as it must).
    - The benches at tt with all of it: pulse 163 s, pulse_400 135, rate_step 166, energy 192,
      wake 113, wake_warm 119, sleep 50, det 549 (user time, about eight runs at once). Figures at tt:
      pp 295.7 mV, in band 93.76%, xcorr -0.9789, 0 bit errors; energy 3.70 pJ; wake 11 ns;
      det_step 11.83 mV, ratios 0.712 / 0.504 / 0.359.
11. **The wake bench gave no value at ss_cold in the first clean-clone run of the cut benches** (run
    E1, `.ci/run` on a clean clone of 2730022 with an empty HOME, 8 cores): its first pulse comes one
    CLK later than at tt, so the fifth pulse's window ended at 98.5 ns, after the 98 ns record. Fix:
    103 ns. Run E1 took 2033 s and 169.8 CPU-minutes; its spec part 963 s, its faults part 1032 s,
    where the shunt fault's five det runs share 4 cores and so run in two waves of about 8 minutes.
12. **Still over 30 minutes, so the det bench and every pin were cut again** (runs by hand at tt and
    ss_cold, 2026-12-24):
    - DET read 6 CLK after each setting's 8th pulse, 3 fewer (frames of 13 + 7N CLK, 428 ns). With
      the DET waveform written out, DET 3 CLK before the old read instant was within 0.14 / 0.09 /
      0.05 / 0.06 mV of its level there at ss_cold (7.07 mV smallest step), and within 0.13 mV at tt.
    - The whole-macro benches' pins: a 50 ohm source behind a 40 ps edge (pinr) in place of a kit
      buffer (pindrv, which the block benches keep). Over 100 ns of the det deck at tt, 79.2 s
      against 94.8 s; with only CLK's buffer gone, 82.8 s. Figures at tt with it: pp 295.7 mV, in band
      93.78%, xcorr -0.9796, energy 3.704 pJ, wake 11.02 ns, rate_step 1.000.
13. **CI at its aim** (run E2, `.ci/run` on a clean clone of ab9401f with an empty HOME, 8 cores):
    1766 s and 155.1 CPU-minutes (user plus system), SIGNOFF OPEN with only the pending rows failing;
    spec part 920 s, faults part 815 s. Both faults caught: the POL fault read 4 bit errors and xcorr
    -0.718 at tt; the shunt fault read det_step -0.27 to -0.06 mV at the five corners.
    Run E3 (clean clone of 3b9db1d, docs changed only) took 1831 s and 157.4 CPU-minutes: spec part
    934 s, faults part 861 s. The wall time is at the aim, not under it with margin, and stays
    listed. The spec part is bound by its CPU time (about 117 CPU-minutes on 8 cores); the faults
    part by the shunt fault's det runs, four at once and then one alone.
    Fix: pulse_400 to 10 bits (61 ns) and the pulse record to 150 ns. Run E4 (clean clone of
    c05406f) took 1742 s and 146.8 CPU-minutes: spec part 860 s, faults part 847 s; pulse_400 read 0
    bit errors at every corner, and both faults were caught as in E2. The margin on the 30-minute
    aim is under a minute.
14. **`signoff sim` of the pulse bench started eleven ngspice runs at once** (the tt run and its ten
    mismatch samples; runs by hand on 2026-12-24). Cause: without `--samples 0` the command also runs
    the mismatch samples of a bench that feeds a mismatch row. Fix: every run by hand passes
    `--samples 0`, as `make pulse` does.
15. **The transient-fallback note of the design review (W6) did not come back** on this tree (runs by
    hand with `signoff sim`, schematic, 2026-12-24). No ngspice log held "Transient op finished":
    - wake_warm at ss_hot and ff_hot: gmin stepping failed and source stepping converged; at
      ss_cold and ff_cold dynamic gmin stepping converged. At tt source stepping was needed before
      the TESTS port was added and dynamic gmin stepping after it, so the path moves with small
      netlist changes. The operating point has every flop in reset (RSTN is low while EN is low,
      PRE resets the POL flip-flop, CLK low keeps the clock gate's latch transparent), so its
      state is defined; only the solver's path differs. Its log must be read again after the
      pre-bias change (W5).
    - pulse, pulse_400, rate_step, energy, wake, det, idle_noclk and sleep_entry at tt converged
      directly; sleep at tt by dynamic gmin stepping.
    - Nodesets on all 193 named nets of wake_warm's solution made Newton converge directly at ff_hot;
      those on one block's nets alone did not (a copy of the run, by hand). No deck was changed.
      wake_warm read 11.02 ns at tt, 11.48 ns at ss_hot, 11.52 at ss_cold, 10.75 at ff_cold and
      10.77 at ff_hot (wake_partial, at most 20).
16. **Baseline of the W5 decks** (runs by hand with `signoff sim`, schematic, before the pre-bias is
    changed; run folders idle_tt_base, idle_ffhot_base and se_tt_base):
    - idle_noclk: 841.6 uA at tt and 1046.7 uA at ff_hot with EN high and CLK held low, against
      121.7 and 153.8 uA once four CLK rises have released PRE. The row idle_noclk (at most 200 uA)
      fails and stands in signoff/pending until the pre-bias is timed from EN.
    - sleep_entry at tt: the negative family's drivers peak at 0.63 nA (wrong_family_ma 6.3e-7), the
      positive family's at 4.15 mA against 4.43 mA in the pulse before; EN falls 100.8 ps after the
      PCLK rise. The pulse was not malformed: PRE rose 0.56 ns after the PCLK rise and POL fell at
      0.97 ns, after slot 4 had ended at 0.86 ns. With EN 150 ps before the PCLK rise (a copy of the
      deck, by hand) POL fell between slots 2 and 3, and P3 and N4 still fired on the positive
      family (4.16 and 1.85 mA), with the negative family at 0.62 nA. The row sleep_entry holds.
    - CPU time at tt: 34.4 s for idle_noclk (32.7 s at ff_hot) and 34.8 s for sleep_entry, so both
      are sign-off benches.
17. **The TEST pin moved DATA at any instant of a burst** (design review W4): the top level ORed DATA
    with the pin, while PEN fell only 3-4 CLK rises later. Fix: the OR takes TESTS, the sequencer's
    synchronised TEST, loaded only in the hold cycles in which PEN is already low. A throwaway
    Icarus bench beside the old sequencer (by hand, fixed seed, 40000 random moves of TEST, RATE_IN,
    PEN_IN and RSTN, TEST moved in each of the 157 test-mode frame cycles and in the hold and
    normal-mode states) read 13925 TESTS moves, none with PEN high before or after the rise, no
    pulse with the OR's input off its mode, RATE, PEN, DRST and SMPL equal to the old sequencer's
    at every rise, and the first firing rise 3 or more rises after a move; a copy loading TESTS on
    the rise that sees the change read 8669 moves with PEN high. Benches at tt with it (schematic):
    pulse pp 295.8 mV, in band 93.78%, xcorr -0.9799, 0 bit errors; pulse_400 0 bit errors;
    rate_step 1.000; energy 3.704 pJ; det_step 11.81 mV, DET 796.0 / 768.2 / 749.2 / 737.4 mV.
18. **The shunt fault's five det runs were the faults part's critical path** (runs E1-E4: two waves
    of 7-9 minutes, 815-1032 s of each CI run). Fix: a short whole-macro bench, benches/ratio.sp
    (bench ratio, 116 ns): TEST low, DATA 1, PEN_IN high from CLK fall 9, RATE_IN moved 00, 01, 10,
    11 by the bench's controller just after each setting's last pulse (ctrl.v's second and third
    steps; the other benches' images, run in Icarus with and without the change, gave the same
    controller and sequencer outputs). ratio_100, ratio_200 and ratio_400 read it; the det bench
    keeps det_step and prints DET and ANT pp per setting; the shunt fault is declared against
    ratio_400. Runs by hand on this branch (`signoff sim ... --out /work/scratch/ci/...`, two at
    once beside other users' runs, 2026-12-24), schematic:
    - How many pulses (run G0: 4, 4, 6 and 10 pulses, ANT written out, at tt, ss_hot, ss_cold and
      ff_cold): the first 50 MHz pulse, the first after wake, reads 0.9% (ff_cold) to 3.8% (ss_hot)
      low and the second is within 0.01% of the later ones; the first 100 MHz pulse is within 0.1%;
      the first 200 and 400 MHz pulses read up to 0.8% and 1.3% high at tt (1.7% at 400 MHz,
      ff_cold) and are settled by the fourth. The bench sends 2, 1, 4 and 4 pulses and reads each
      setting's last. At ss_cold single pulses scatter by up to 0.7%: steps of 6-8 ps miss the
      main lobe's peak.
    - Figures, ratio_100 / ratio_200 / ratio_400: tt 0.707 / 0.497 / 0.350 (run G1), ss_hot
      0.718 / 0.512 / 0.365 (G2), ss_cold 0.713 / 0.504 / 0.355 (G3), ff_cold 0.718 / 0.506 /
      0.355 (G4), ff_hot 0.718 / 0.510 / 0.357 (G5); all within the rows.
    - Against the det bench (run E2): ss_hot within 0.6%; at tt, ss_cold, ff_cold and ff_hot
      ratio_400 reads 2.4-2.6% lower and ratio_200 up to 1.1% lower. Cause: the det bench takes pp
      over each 8-pulse frame, the positive peak of the first, larger pulse after the change against
      the negative peak of a later one. The det bench at tt with ANT written out (run G8) reads the
      frames as E2 did (0.710 / 0.502 / 0.359), and its settled last pulses 0.708 / 0.497 / 0.350,
      within 0.2% of G1: the difference is the measure, not test mode.
    - The shunt fault on a patched copy of this tree (tests/faults/shunt_stuck_50.patch applied by
      hand, outside CI): ratio bench at tt 1.005 / 0.996 / 0.995 (run G6), so ratio_400 fails as
      CI now asks; det bench at tt, det_step -0.20 mV against 3 (run G7), so it still fails and
      R1's check stands as this run.
    - CPU (user time): ratio 118, 103, 155, 142 and 122 s at tt, ss_hot, ss_cold, ff_cold and
      ff_hot (640 s), 128 s faulted at tt; det at tt 456 s faulted (G7), 436 s (G8).
    - CI estimate, not run: from the clean-clone CI run of 72930ab, the tree before this change
      (1607 s, 127 CPU-minutes; its split not recorded), split as run E4 (spec and faults part 49%
      each). The spec part gains five
      ratio runs, about 11 CPU-minutes or 80-110 s on 8 cores; the faults part's five det runs
      (38-50 CPU-minutes, two waves, about 780 s) become five ratio runs (about 11 CPU-minutes,
      two waves of 2-3 minutes beside the POL fault's pulse run, about 330 s). About 1240 s
      (20-22 minutes) and 99-111 CPU-minutes, against CI's 25 minutes and 170 CPU-minutes.
19. **The transient-fallback note came back with the retuned shaper** (design review W6; run F1,
    `.ci/run` on a clean clone of 6d6b65e): wake_warm at ss_cold failed dynamic and true gmin
    stepping and source stepping (Newton swung the rppd resistors' terminals past the model's vmax)
    and converged only through ngspice's transient operating point; the other corners and decks
    converged without it. The state is defined (every flop held in reset while EN is low), the
    solver's path is not. Fix: both wake decks start from a transient (`.tran ... uic`), with VDD,
    the bond wire's nodes and the pin drivers' rail at their values, VDDV at its deck's start and
    every other node at 0; the macro settles in reset before EN rises at 3.51 ns. wake_warm by hand
    on a copy (run WU, `signoff sim`, schematic): 11.48 ns at ss_cold, 10.98 at tt, 10.74 at
    ff_hot, against 11.48, 10.98 and 10.73 from the operating point in run F1; no operating point
    is computed, so no fallback can occur.
20. **CI runs and their times** (moved here from the README's results; each `.ci/run` on a clean clone
    with an empty HOME, 8 cores; CPU is user plus system time of `.ci/run` and its children):
    - Run E2, of ab9401f (2026-12-24): 1766 s (29.4 minutes), 155.1 CPU-minutes, within the aim of
      the time (30 minutes, 200 CPU-minutes); spec part 920 s, faults part 815 s. Run E3 of 3b9db1d
      (docs changed only): 1831 s and 157.4 CPU-minutes, 31 s over the 30-minute aim. Run E4 of
      c05406f, after pulse_400 went to 10 bits and the pulse record to 150 ns: 1742 s, 146.8
      CPU-minutes, SIGNOFF OPEN. A clean-clone run of 72930ab took 1607 s and 127 CPU-minutes.
    - Run F1, of 6d6b65e (2026-12-25, the ratio bench, the W5 decks and the retuned shaper): 997 s
      (16.6 minutes), 109.0 CPU-minutes; spec part 772 s, faults part 203 s. SIGNOFF FAIL:
      ratio_200 and ratio_400 over their limits at ff_cold and ff_hot (shunt 5), so the shunt fault
      could catch nothing, and wake_warm's transient-fallback note at ss_cold (entry 19).
    - Run F2, of 409536e (legs widened, wake decks from a transient): 1028 s (17.1 minutes), 113.5
      CPU-minutes; spec 804 s, faults 206 s. SIGNOFF FAIL: pulse_400_bits 1 at tt, the wake glitch
      counted as an extra pulse (shaper 33); no fallback note on any bench.
    - On a machine of 2 cores the same CPU time spread over 2 cores is about 55-57 minutes (an
      estimate; not run).
    - Run F3, of 854e69a (the pre-bias halves lengthened): 1129 s (18.8 minutes), 124.3
      CPU-minutes (7426.0 s user, 30.8 s system); spec part 872 s, faults part 239 s. SIGNOFF OPEN:
      every row met but those whose bench is not built; no fallback note on any bench. Within the
      aim of 25 minutes and 170 CPU-minutes that leaves room for the extracted core. On 2 cores
      about 62 minutes (an estimate; not run).
    - Run F4, of eec29d0 (docs and the shaper sheet's note positions only; same netlists as F3):
      1156 s (19.3 minutes), 125.8 CPU-minutes (7517.1 s user, 31.8 s system); spec 904 s, faults
      231 s. SIGNOFF OPEN as F3.
    - Run F5, of 4599688 (the wire estimate as the kit's cparasitic, shaper 34): 1106 s (18.4
      minutes), 124.3 CPU-minutes (7428.0 s user, 28.7 s system); spec 875 s, faults 209 s.
      SIGNOFF OPEN as F3; no fallback note. On 2 cores about 62 minutes (an estimate; not run),
      under CI's 120-minute cut.
    - Run F6, of f8cb59b (the drawn shaper: its layout, extraction, signoff/shaper.toml and the
      rule script in CI; the macro on the extracted core): 1695 s (28.3 minutes), 180.3
      CPU-minutes (10782.5 s user, 37.8 s system), within the drawn-core issue's 30 minutes and
      200 CPU-minutes; shaper.toml's spec part 173 s, the macro's spec part 1192 s (875 s in F5: the
      extracted shaper's 2,000 capacitors) and faults part 297 s. SIGNOFF PASS for the shaper,
      SIGNOFF OPEN for the macro; no fallback note. On 2 cores about 90 minutes (an estimate; not
      run).
    - Run F7, of d573df6 (documents, pictures and comments only since F6): 1741 s (29.0 minutes),
      185.7 CPU-minutes (11099.9 s user, 40.8 s system); shaper.toml's spec 154 s, the macro's spec
      1234 s, faults 320 s; every value in both values.csv files equal to F6's. Within the 30
      minutes by one: the macro's det bench (428 ns) is the critical path again, the first place
      to take time from.
    - Run F8, of 53e3239 (the review's mends: make targets, sheet notes, row texts; netlists
      unchanged): 1652 s (27.5 minutes), 175.7 CPU-minutes (10502.7 s user, 37.5 s system); the
      macro's spec 1151 s, faults 308 s; every value equal to F6's and F7's. On 2 cores about 88
      minutes (an estimate; not run).
21. **Two benches probed the shaper's drivers by name** (run X1): the drawn core's extracted devices
    are renumbered, so the pulse bench's printed drivers' peak currents and sleep_entry's figure had
    no vector. Fix: the pulse bench no longer prints them (the shaper's block bench does, on the
    schematic); sleep_entry reads the drivers' gate drive (VDDV less a PMOS gate, an NMOS gate) on
    the named nets gp1-gp4 and gn1-gn4, and its row bounds the negative family's at 300 mV. At tt
    300 mV passes 1.6 uA in the largest negative-family driver (P2, 27 um, at 0.6 V across it; a DC
    sweep by hand), and the row's earlier 0.1 mA needs about 480 mV, so the bound is stricter. Run
    SE2 (`signoff sim`, extracted shaper, tt): 20.4 mV on the negative family, 1162.6 mV on the
    positive, EN falling 94 ps after PCLK.
22. **The POL fault was not caught with the drawn shaper** (run X1: function_tt passed on the patched
    copy): the patch wired the flop's clock in the schematic only, and the benches simulate the
    extracted layout. Fix: the slip is made in both, the schematic and the layout script's pin
    table, so that LVS still matches; its build remakes the layout and its extraction. On a copy by
    hand (pulse bench at tt, `signoff sim`): 4 bit errors, xcorr -0.745.

## rule script

scripts/rules.py, the project's own LU.b and wide-metal spacing figures; runs by hand on the test
cases (tests/cases/rules, `make test`) and on a synthetic 150 x 60 um layout kept outside the tree.

1. **A notch in one polygon went unflagged** (a U of two 0.5 um Metal1 arms 0.21 um apart, by
   hand): the kit deck's form, a separation check between the metal and its own wide part, skips
   edges of the same polygon. Fix: a space check on the metal, which sees notches, keeping the pairs
   whose wide side runs beside the other edge for more than the run (case m1_e_notch).
2. **LU.b took 0.46 s a bisection step** with 40 ties grown by a 1024-sided disc, and a
   measurement takes about 18 steps. Fix: the disc's sides follow the bracket, coarse while it is wide and within half a
   unit of the circle at the end; a 150 x 60 um layout with 214 N+ areas and 15 ties now takes 0.6 s.
3. **The filler Metal1 square counted as a wide line** in the first metal cases (0.5 x 0.5 um is
   wider than 0.3 um). Cause: the cases, not the script. Fix: a 0.2 x 0.5 um filler.
