Design review of uwbtx
======================

The architecture was reviewed before design work by reviewers who had no part in it and read only
the specification, the architecture and the locked limits; they worked by reading and hand
calculation. A second review of the plan later added four cases (C1-C4), also found by reading.
A review of the first cut added V1-V9, from its netlists and benches and from waveforms of the
shaper's block bench and the pulse bench.
Each finding is kept here with its failing case, its severity, the fix or the reason for none, and
the test or run in this project that covers it. "Pending" means the covering test is not built yet;
each such item stands in signoff/pending.

The fixes of C1, C2 and C3, and those of the first cut's review below, change the architecture (a
gate on DATA in the top level, four PMOS and four NMOS drivers, power-good from an RC delay and a VDDV
comparator, the divider's registered rate, the X divider's pre-bias, DET read a fixed count after
each setting's 8th pulse). A third round (W1-W6) reviewed the schematic with those changes in,
before the core is drawn, from its netlists, sequencer and benches and by measurement on copies of
the shaper's block bench; its findings and their covering runs are the W rows below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A source follower with nothing discharging its hold capacitor runs in weak inversion between
       pulses; its output then grows with the time since reset (about 23 mV per halving of the read
       time), so the detector's steps pass on timing alone even with the shunt stuck.
     - blocks det_step (passes for the wrong reason)
     - the follower tracks and a switch closed by WIN (the shaper's main-lobe slot) samples it onto
       the hold capacitor; SMPL comes 6 CLK after each setting's 8th pulse (the plan had it a fixed
       count after DRST; changed for CI time, reviewed in the third round)
     - det bench, every corner (det_step); the planted fault shunt_stuck_50 fails det_step in a run
       by hand (design notes, benches 18); in CI it fails ratio_400 on the ratio bench
   * - R2
     - DATA taken on the pulse-clock fall: after reset or a PEN rise the first edge is a rise, so the
       first pulse takes the stale polarity; a pattern starting with the other bit gives one error.
     - blocks function, function_tt
     - POL taken by a flip-flop on the PCLK rise (first cut: a latch transparent while PCLK is low);
       reset state 0
     - pulse bench from EN rising with a pattern whose first bit is 1, each bit launched on the CLK
       fall before its firing rise (function_tt, function); the planted fault pol_flop_wrong_edge
       fails function_tt (6 bit errors at tt)
   * - R3
     - Flops on VDDV "reset while EN = 0" are unpowered then; they wake in any state, and the first
       pulse comes into a rail at 85-92% or a full divide period late. The wake budget added steps
       that overlap.
     - blocks wake
     - always-on power-good AND EN drives RSTN, the asynchronous reset of every VDDV flop and the
       sequencer; header gate slowed by a kit-resistor RC; decap of 15 pF or more; budget in series
     - wake bench, EN 10 ps after a CLK rise, every corner (wake); its start leaves the header on
       until EN, so VDDV is partly charged when EN rises; the sequencer's reset test in Icarus is
       pending
   * - R4
     - A gate-delay spread of +-35% moves the spectral peak by x0.74 / x1.54; centred at 6 GHz the
       fast-cold pulse peaks at 9.23 GHz, 69% in band.
     - blocks inband at ff_cold
     - centre 5.3-5.6 GHz at typical; slot-delay spread 1.9 or less
     - known-answer tests of the in-band measurement (4.0 / 8.1 / 9.23 GHz read 85.1 / 86.6 / 69.2%);
       pulse bench at every corner printing fpeak_ghz beside inband_pct
   * - R5
     - Drive currents taken as pp / 50 ohm alone ignore ANT's 295 fF, node X and Cc: about 110 mV pp
       at 6 GHz, 131 mV at ss_hot.
     - blocks pp_50 at ss_hot
     - +3.9 / -2.5 mA at typical; X swing +-200 mV; C_X 100 fF or less
     - pulse bench at every corner (pp_50), printing the drivers' peak currents (drv_p_ma, drv_n_ma)
   * - R6
     - The shunt's R alone does not set the pp: at 6 GHz, R || C_ANT does, so a conductance-scaled
       400 MHz pp reads 12% high, and so would a model scaled the same way.
     - margin on 1/sqrt(PRF); blocks model_pp_400
     - legs sized from simulated pp ratios; the model's load is R || C_ANT per setting
     - ratio bench printing a settled pulse's ANT pp per setting and the ratios; the model bench is
       pending
   * - R7
     - A 1 ns precharge of X into Cc puts about 66 mV on ANT at wake, over the 50 mV target.
     - minor
     - the X divider sits on VDDV and rides the rail's ramp
     - wake bench printing ant_glitch_mv at every corner, from its start with the header on until
       EN
   * - R8
     - Leaving test mode at 400 MHz with PEN_IN = 1 switches the divider from /1 to /8 with PEN high:
       a runt pulse clock and a truncated pulse; TEST rising resumed a frozen pattern with no DRST.
     - minor
     - TEST synchronised; PEN low 2 CLK before RATE moves; TEST rising restarts at 50 MHz with DRST;
       the divider changes ratio only between pulses
     - the sequencer's RTL does this (rtl/seq.sv); its bench toggling TEST in every state and the
       ngspice case with TEST falling mid-burst are pending
   * - C1
     - In test mode DATA still sets the polarity; with DATA at the inverted level, WIN's slot carries
       the main negative lobe, the sampled value falls below the bias and DET rises at each step.
     - blocks det_step for a user who leaves DATA low
     - in the top level, DATA is ORed with TEST before the POL flip-flop, so test mode always sends
       the positive pulse; the OR takes the sequencer's synchronised TEST (TESTS), which moves only
       while PEN is low, since the TEST pin moved DATA at any instant of a burst (W4)
     - det bench with DATA at the inverted polarity (0), every corner (det_step); TESTS moving only
       with PEN low was checked in Icarus by hand; the sequencer's bench asserting it is pending
   * - C2
     - Two PMOS and two NMOS drivers: the "negative" pulse is the positive one reversed in time, not
       inverted; its cross-correlation is about -0.86 against the -0.9 limit.
     - blocks xcorr
     - every slot has its own PMOS and NMOS driver of matched strength (four of each); POL picks which
       one fires
     - pulse bench at every corner and in mismatch (xcorr, xcorr_mc)
   * - C3
     - A VDD-powered inverter cannot sense 0.9 VDD; after a short sleep VDDV is still about 0.72 VDD,
       power-good never drops, RSTN rises with EN and the first pulse comes on a rail still ramping.
     - blocks wake after a short sleep
     - RSTN = (VDD-powered RC delay from EN) AND (a comparator of VDDV against a fraction of VDD, on
       from EN until RSTN rises), latched until EN falls; the first pulse after a short sleep, 17% over
       the settled one at ss_hot in the first cut, is mended by the X divider's pre-bias while PRE is high
     - wake_warm bench, VDDV at 0.7 VDD at its start, every corner (the project's row
       wake_partial); its start leaves the header on until EN, so VDDV is partly charged when EN
       rises; the crossings of the power gate's block bench (doc/crossings.md)
   * - C4
     - The user cannot see which CLK rise sends a bit: the first pulse after EN lands on CLK rise 4 or
       5 depending on power-good's time, and DATA launched on a CLK rise races the latch at 400 MHz.
     - blocks use at 400 MHz (no row of the specification measures it)
     - CLK stays the only reference: the divider restarts on PEN, so the first pulse leaves on the
       CLK rise after the one that samples PEN_IN high (one rise later when that is the first rise
       after power-good), and each bit is specified against the CLK rise that fires it; no PCLK pin
     - pulse_400 bench, every corner (the project's row pulse_400_bits), with DATA launched on CLK falls
   * - V1
     - The shunt took RATE from the pins while the divider loaded RATE only at its counter's wrap: a
       RATE change from 400 to 50 MHz with PEN high sent 0-7 pulses at 2.5 ns spacing with the 50 MHz
       amplitude.
     - moderate (emission above the density the shunt holds)
     - the divider's registered RATEQ sets both the divide ratio and the shunt; it loads only while
       PEN is low, and the sequencer holds PEN low for 2 CLK around every RATE change
     - rate_step bench at tt and ss_hot (the project's row rate_step); the divider's block bench
   * - V2
     - Only the det bench ran the sequencer; a clock gate planned for normal mode would have frozen
       the product's RATE and PEN path on silicon while the other benches passed.
     - blocks function, pp_50, inband, xcorr, wake and energy on silicon
     - no clock gate; every whole-macro bench runs the product with its sequencer from one include
       (benches/macro.inc) and drives only the product's pins
     - pulse, pulse_400, rate_step, energy, wake, wake_warm, sleep, det and ratio benches
   * - V3
     - DET was read at the sequencer's SMPL, which no pin carries.
     - minor (testability of the row)
     - DET's read instants are given as CLK counts after TEST rises (README, pin timing)
     - det bench, which reads DET at those counts, every corner
   * - V4
     - The 1/sqrt(PRF) ratios read 0.750/0.550/0.397 at tt and 0.796/0.614/0.478 at ss_hot against
       0.707/0.5/0.354: each switch was about 23% of its leg.
     - moderate (the specification's stated function)
     - rppd legs sized from the simulated ratios; the switches stay 28% of their legs at ss_hot
       against a 15% budget (listed as crossing_shunt_ratios)
     - ratio bench, every corner (the project's rows ratio_100, ratio_200, ratio_400); the planted
       fault shunt_stuck_50 fails ratio_400
   * - V5
     - The POL fault read xcorr -0.63 and 0 bit errors: the decision's template adapted to a fault
       that mixes two bits in one pulse.
     - verification
     - a fixed G4 template bank, not built from the expected pattern; the POL fault is a flip-flop
       clocked on the wrong edge
     - the faults check (pol_flop_wrong_edge fails function_tt); the measurement tests' case of a
       pulse whose late lobes carry the next bit
   * - V6
     - Slot 3's PMOS enable was lost at ss: the steering gate and buffer ate most of its window, and
       the positive pulse's largest lobe turned negative.
     - blocks function, pp_50, inband, xcorr and det_step at ss_hot and ss_cold
     - NAND3 window, pre-driver, gate ramp and driver only; POL chooses the pre-driver before the edge
     - the shaper's block bench at every corner (drivers' peak current and charge); pulse bench at
       every corner
   * - V7
     - The tap step was 62-78% inverter delay, so the spectral peak moved 3.55-6.25 GHz over the
       corners; the negative pulse held 78% in band against 92% for the positive one.
     - blocks inband at the slow corners; the stretch row
     - more of each step from rppd, tt peak 5.5 GHz, equal main lobes; the stretch row still misses
       at ss_cold and ss_hot and is printed only
     - pulse bench at every corner, printing fpeak_ghz and each polarity's in-band share; the crossings
   * - V8
     - Slot 4's gate pulse ended after PCLK fell at ss_cold, when the POL latch had opened to the
       next bit.
     - moderate
     - POL is a flip-flop on the PCLK rise, held until the next rise
     - pulse bench at ss_hot and ss_cold, DATA launched on CLK falls by the bench's controller
   * - V9
     - The whole CI took 60 minutes on 8 cores against its 30-minute aim; the pulse bench took about
       8 minutes at tt.
     - the CI's 30-minute aim
     - benches cut to what their rows need (6 bits in the pulse bench, 10 at 400 MHz, 5 wake
       pulses, 16 energy pulses, det frames of 13 + 7N CLK); a divider of 7 flip-flops; method trap
     - the clean-clone .ci/run's time, in the README
   * - W1
     - The shaper had no margin for its own wiring: with an estimate of its routes (2-6 fF a node,
       25 fF on X) the positive pulse fell from 83.85% to 65.45% in band at ss_cold in its block
       bench; the outer slots' small pre-drivers and ramps lost their swing.
     - blocks inband on the drawn core; threatens xcorr and pp_50
     - the shaper's sheets carry the kit's cparasitic on every net at 0.15 fF/um of its route in
       the floorplan (design notes, shaper 25), and the gate path is retuned with them; pp_50 at
       ss_hot stayed short of the 180 mV aim (159.1 mV in run F5). The drawn core then carried more
       than the estimate on the gate path; the shaper was redrawn compact and retuned for the drawn
       wiring (design notes, shaper layout 1-12): on the extracted core pp_50 reads 190.7 mV at
       ss_hot (run F6), and in band 77.06% at ss_cold, under the 80% aim (inband_aim in the
       pending list; the row's 75 holds)
     - pulse bench at every corner with the estimate in (pp_50, inband, xcorr), and since run F6
       with the extracted core; the shaper's block bench at every corner; a recorded block-bench
       run with the estimate doubled, at ss_cold and ss_hot (design notes, shaper 32); the drawn
       shaper's own row (shaper_pp, signoff/shaper.toml)
   * - W2
     - The detector's steps held only with WIN within about 20 ps of the main lobe's centre, and
       WIN's route was counted at 4 fF.
     - margin risk for det_step at ss_hot
     - not fixed: rectifying, integrating and reference-hold samples, a stronger WIN driver and two
       RF gain stages ahead of the rectifier were tried (design notes, peakdet 14-25); open: a
       follower with its gate parked between windows and a matched reference path, and a WIN 20-30
       ps earlier and wider from the shaper; listed as det_win_margin
     - peakdet block bench with WIN 40 ps early and late (runs P0-P9); det bench at ss_hot with WIN's
       route at 15 fF (runs D1, DS15: 2.40 and 1.26 mV, under the row's 3 mV; D3, D4 on run P9's
       candidate)
   * - W3
     - The window gates' 0.5 um hold-off PMOS were gated by the other family's enable, so they
       fought the stack while their own family fired.
     - margin (P3 and N3 drive at ss, main-lobe balance)
     - hold-off and stack clamp on the gate's own family enable; a footer in each gate in place of
       the shared footer nodes (design notes, shaper 26)
     - the shaper's block bench at every corner (driver currents, idle_gate_mv, main_lobe_ratio)
   * - W4
     - TEST from the pin was ORed into DATA at once, while PEN fell 3-4 CLK rises later: pulses of
       a burst could leave with the wrong or a malformed polarity.
     - margin (no row)
     - DATA ORed with TESTS, the sequencer's synchronised TEST, loaded only while PEN is low
       (design notes, benches 17)
     - a throwaway Icarus bench beside the sequencer, by hand (benches 17); the sequencer's own
       self-checking bench (seq_bench) and the R8 case are pending
   * - W5
     - X's pre-bias hung on PRE, which waits for two CLK rises: EN high with CLK stopped drew about
       1 mA. EN falling mid-pulse could send the rest of a pulse on the other family.
     - minor
     - pre-bias on only while RSTN is low (the power gate's RC from EN); PRE reaches the fire gate
       and the POL flop only while the chain is idle (design notes, shaper 27)
     - the project's rows idle_noclk (EN high, CLK held low 200 ns, at tt and ff_hot) and
       sleep_entry (EN falling 100 ps after a positive PCLK rise, at tt)
   * - W6
     - The sign-off's log noted that wake_warm's operating point converged only through ngspice's
       transient fallback.
     - minor
     - both wake decks start from a transient (uic), the macro held in reset while EN is low, so
       no operating point is solved (design notes, benches 15 and 19)
     - the CI log, read for the fallback note on every bench
   * - D1
     - Five statements in the documents were false or held under fewer conditions than claimed:
       first pulse after wake, DET settling, the wake benches' start and CLK phase, x_ss_bcs.
     - minor
     - documents corrected; no circuit change
     - none
