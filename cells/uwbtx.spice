* pilotpulse uwbtx: impulse-radio UWB transmitter macro, top level (hand-written SPICE).
* Leaves: pwrgate, clkdiv, shaper, shunt, peakdet (netlisted from xschem into cells/).
* Wire loads between blocks are the kit's cparasitic, estimated from a floorplan of about
* 120 um x 80 um (about 0.1 fF per um of Metal2/Metal3 over the substrate with its neighbours).
*
* Ports: VDD VSS CLK EN RATE0 RATE1 PEN DATA TEST DRST ANT DET VDDV
*   VDD     supply, 1.08-1.32 V              VSS   ground
*   CLK     400 MHz bench clock              EN    enable (high: on)
*   RATE1:0 00 50, 01 100, 10 200, 11 400 MHz pulse rate and shunt setting
*   PEN     pulse enable                     DATA  1: positive pulse, 0: negative
*   TEST    test mode (detector on, positive polarity forced)
*   DRST    detector hold reset (high)       ANT   antenna pad
*   DET     detector output pin              VDDV  gated rail (brought out for test)

.subckt uwbtx VDD VSS CLK EN RATE0 RATE1 PEN DATA TEST DRST ANT DET VDDV

* power-down header, decap and power-good: RSTN low until VDDV is good and EN high
Xpg VDD VSS EN VDDV RSTN pwrgate

* pulse clock: CLK divided by 8/4/2/1, released 2 CLK after RSTN
Xdiv VDDV VSS CLK RSTN RATE0 RATE1 PEN PCLK PRE clkdiv

* test mode forces the positive polarity, so the detector's window (WIN) always sees the main
* positive lobe, whatever the DATA pin does (second review of the plan, case 1)
Xtor DATAP DATA TEST VDDV VSS sg13g2_or2_1

* pulse shaper: POL latch, four-phase chains, drivers, X bias, Cc to ANT, WIN
Xsh VDDV VSS PCLK DATAP PRE ANT WIN shaper

* 1/sqrt(PRF) amplitude: shunt legs from ANT to VSS by RATE
Xsn VDDV VSS RATE0 RATE1 ANT shunt

* test-mode peak detector on ANT, sampled in WIN, read on DET
Xpd VDDV VSS ANT TEST DRST WIN DET peakdet

* estimated wire loads
* PCLK: clkdiv to the shaper's latch and chain, ~80 um
Xw_pclk PCLK VSS cparasitic c=8f
* WIN: shaper to the detector's sampling switch, ~40 um
Xw_win WIN VSS cparasitic c=4f
* RSTN: pwrgate to clkdiv, ~60 um
Xw_rstn RSTN VSS cparasitic c=6f
* PRE: clkdiv to the shaper, ~40 um
Xw_pre PRE VSS cparasitic c=4f
* DATAP: OR gate to the POL latch, ~20 um
Xw_datap DATAP VSS cparasitic c=2f
* ANT: Cc top plate to the pad, the shunt legs and the detector tap, ~100 um of wide Metal5
Xw_ant ANT VSS cparasitic c=15f
* RATE0/RATE1: pins to clkdiv and shunt, ~100 um each
Xw_rate0 RATE0 VSS cparasitic c=10f
Xw_rate1 RATE1 VSS cparasitic c=10f

.ends uwbtx
