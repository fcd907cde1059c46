Design review of uwbtx
======================

The architecture was reviewed before design work by reviewers who had no part in it and read only
the specification, the architecture and the locked limits; they worked by reading and hand
calculation. A second review of the plan later added four cases (C1-C4), also found by reading.
Each finding is kept here with its failing case, its severity, the fix or the reason for none, and
the test or run in this project that covers it. "Pending" means the covering test is not built yet;
each such item stands in signoff/pending.

The fixes of C1, C2 and C3 change the architecture (a gate on DATA in the top level, four PMOS and four
NMOS drivers, power-good built from an RC delay and a VDDV sense). They have not yet been through a
review of their own by reviewers who had no part in them; that review stands in signoff/pending.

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
       the hold capacitor; the sequencer reads SMPL the same 80 CLK after DRST at every setting
     - det bench, every corner (det_step); planted fault shunt_stuck_50 must fail det_step
   * - R2
     - DATA taken on the pulse-clock fall: after reset or a PEN rise the first edge is a rise, so the
       first pulse takes the stale polarity; a pattern starting with the other bit gives one error.
     - blocks function, function_tt
     - POL latch transparent while PCLK is low, closing on the rise; reset state 0
     - pulse bench from EN rising with a pattern whose first bit is 1, each next bit launched on the
       pulse-clock rise that fires the current one (function_tt, function); the planted fault
       pol_latch_wrong_edge is meant to fail function_tt but is not caught yet (pending: it misshapes
       the pulses, cross-correlation -0.63 at tt, without turning a bit)
   * - R3
     - Flops on VDDV "reset while EN = 0" are unpowered then; they wake in any state, and the first
       pulse comes into a rail at 85-92% or a full divide period late. The wake budget added steps
       that overlap.
     - blocks wake
     - always-on power-good AND EN drives RSTN, the asynchronous reset of every VDDV flop and the
       sequencer; header gate slowed by a kit-resistor RC; decap of 15 pF or more; budget in series
     - wake bench from a discharged VDDV, EN 10 ps after a CLK rise, every corner (wake); the
       sequencer's reset test in Icarus is pending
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
     - pulse bench at every corner (pp_50); printing the driver peak current beside pp is pending
   * - R6
     - The shunt's R alone does not set the pp: at 6 GHz, R || C_ANT does, so a conductance-scaled
       400 MHz pp reads 12% high, and so would a model scaled the same way.
     - margin on 1/sqrt(PRF); blocks model_pp_400
     - legs sized from simulated pp ratios; the model's load is R || C_ANT per setting
     - det bench printing the ANT pp per setting and its ratios; the model bench is pending
   * - R7
     - A 1 ns precharge of X into Cc puts about 66 mV on ANT at wake, over the 50 mV target.
     - minor
     - the X divider sits on VDDV and rides the rail's ramp
     - wake bench printing ant_glitch_mv at every corner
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
     - in the top level, DATA is ORed with TEST before the POL latch, so test mode always sends the
       positive pulse
     - det bench runs with the DATA pin at the inverted polarity (0), every corner: DET falls by 9.2 mV
       or more a step at tt, ff_cold and ff_hot; the slow corners miss for another cause (pending)
   * - C2
     - Two PMOS and two NMOS drivers: the "negative" pulse is the positive one reversed in time, not
       inverted; its cross-correlation is about -0.86 against the -0.9 limit.
     - blocks xcorr
     - every slot has its own PMOS and NMOS driver of matched strength (four of each); POL picks which
       one fires
     - pulse bench at every corner and in mismatch (xcorr, xcorr_mc); schematic run A reads -0.952 at
       tt and -0.918 to -0.968 over 10 mismatch samples, but -0.864 to -0.885 at ss_cold, ss_hot and
       ff_hot (pending: the PMOS and NMOS strengths do not track over corners)
   * - C3
     - A VDD-powered inverter cannot sense 0.9 VDD; after a short sleep VDDV is still about 0.72 VDD,
       power-good never drops, RSTN rises with EN and the first pulse comes on a rail still ramping.
     - blocks wake after a short sleep
     - RSTN = (VDD-powered RC delay from EN) AND (VDDV sensed by a skewed NAND with EN); the delay
       (rppd into a MIM capacitor, about 1.3 times the rail's ramp at every corner) covers the ramp to
       0.9 VDD, and is recharged within about 0.2 ns when EN falls, so a short sleep runs it again
     - wake_warm bench from VDDV at 0.7 VDD, every corner (the project's row wake_partial): RSTN now
       waits for the rail, but at ss_hot the first pulse is 17% over the settled one and the second
       counts (31.3 ns, pending)
   * - C4
     - The user cannot see which CLK rise sends a bit: the first pulse after EN lands on CLK rise 4 or
       5 depending on power-good's time, and DATA launched on a CLK rise races the latch at 400 MHz.
     - blocks use at 400 MHz (no row of the specification measures it)
     - not fixed yet: bringing a buffered PCLK out changes the architecture's ports and needs the
       review; a bit check at 400 MHz from the first pulse after EN is also not built
     - pending (signoff/pending, c4_pclk_out)

Review of the first cut
-----------------------

A reviewer who had no part in the first cut read the specification, the plan, the netlists, the
sequencer and the benches (V1-V5, by hand calculation); a second reading took waveforms from the
shaper's block bench and the pulse bench (V6-V8). Each row below names the fix and the test or run that
covers it; figures are schematic, and the runs are named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The shunt followed the RATE pins while the divider took RATE only at its wrap: with PEN high at
       400 MHz and RATE moved to 50 MHz, 0-7 pulses left 2.5 ns apart with the 50 MHz amplitude.
     - moderate
     - the divider registers RATE as RATEQ, loaded only between pulses with the divide ratio, and RATEQ
       drives the shunt
     - rate_step bench at tt and ss_hot (the project's row rate_step: no pulse after the change over
       1.1 times the pp of the setting its spacing belongs to)
   * - V2
     - The sequencer sat in the product's path but only the det bench ran it; a clock gate planned for
       TEST = 0 would have stopped the normal-mode path on silicon while the other benches passed.
     - blocks function, pp_50, inband, xcorr, wake, energy on silicon
     - no clock gate; every whole-macro bench runs the product through benches/macro.inc, sequencer
       included, and drives only the product's pins
     - pulse, pulse_400, energy, wake, wake_warm, sleep, det and rate_step benches
   * - V3
     - DET was read at the sequencer's SMPL, which no pin carries.
     - minor
     - DET's read instants are given in CLK rises after TEST rises (76 + 72k, k = 0..3)
     - det bench reads DET at those CLK rises, not at SMPL
   * - V4
     - The 1/sqrt(PRF) ratios read 0.750 / 0.550 / 0.397 at tt and 0.796 / 0.614 / 0.478 at ss_hot.
     - moderate
     - legs sized from simulated ratios at each corner's pulse frequency; the switches stay 28% of
       their legs at ss_hot, because 15% needs about 218 fF on ANT and costs 6-9% of pp_50
     - the project's rows ratio_100, ratio_200, ratio_400 (within 5%) on the det bench, every corner
   * - V5
     - The bit decision built its template from the pulses that the pattern says are positive, so it
       adapted to a fault that mixes two bits in one pulse.
     - verification
     - a fixed bank of G4 templates, each window aligned on its energy centroid; a pulse matching no
       template reads as an error; the POL fault is now a flip-flop clocked on the wrong edge
     - tests/test_pulsemeas.tcl (late lobes of the next bit read 3 errors in 1010); the fault
       pol_flop_wrong_edge fails function_tt (6 bit errors at tt)
   * - V6
     - Slot 3's PMOS enable was eaten by the steering gate and buffer at ss (87 ps runt, P3 2.0 mA); the
       positive pulse's largest lobe came out negative.
     - blocks function, pp_50, inband, xcorr, det_step at ss
     - POL taken by a flip-flop and folded into NOR3 / NAND3 window gates; only a pre-driver, a gate
       ramp and the driver follow each window, both families through equal stages
     - shaper block bench at seven corners (driver currents, charges, enable widths and overlaps);
       pulse bench at every corner
   * - V7
     - The tap step was 62-78% inverter delay (1.9x spread) and the spectral peak 4.85 GHz at tt; the
       negative pulse's main lobe was weak.
     - blocks inband at ss; the stretch row
     - rppd into large inverter gates; main lobes within 10%; each polarity's in band printed
     - pulse bench at every corner (fpeak_ghz, inband_pos_pct, inband_neg_pct); crossings
   * - V8
     - Slot 4 ended 1.26 ns after the PCLK rise at ss_cold, as the latch reopened.
     - moderate
     - POL is a flip-flop on the PCLK rise and holds until the next rise
     - pulse bench at ss_hot and ss_cold with DATA launched on CLK falls
   * - V9
     - The whole CI took 60 minutes on 8 cores.
     - the CI's 30-minute aim
     - an 8-bit burst, reads and frames cut to the rows' need, reltol 1e-3 in the long decks, only
       measured nodes saved
     - the CI log's time per bench and total
