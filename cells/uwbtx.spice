* ------------------------------------------------------------------------------------------------
* uwbtx.spice                transmitter macro top level
* ------------------------------------------------------------------------------------------------
* Wire loads: the kit's cparasitic, from a floorplan of about 120 um x 80 um (about 0.1 fF per um of
* Metal2/Metal3 with its neighbours).

.subckt uwbtx VDD VSS CLK EN RATE0 RATE1 PEN DATA TEST DRST TESTS ANT DET VDDV

* power-down header and power-good
Xpg VDD VSS EN VDDV RSTN pwrgate

* pulse clock and registered rate
Xdiv VDDV VSS CLK RSTN RATE0 RATE1 PEN PCLK PRE RATEQ0 RATEQ1 clkdiv

* test mode forces the positive pulse
* TESTS, the sequencer's synchronised TEST, moves only while PEN is low, so DATAP never moves
* around a firing PCLK rise; the TEST pin itself would (design review W4).
Xtor DATAP DATA TESTS VDDV VSS sg13g2_or2_1

* pulse shaper and drivers
Xsh VDDV VSS PCLK DATAP PRE RSTN ANT WIN shaper

* 1/sqrt(PRF) shunt bank
Xsn VDDV VSS RATEQ0 RATEQ1 ANT shunt

* test-mode peak detector
Xpd VDDV VSS ANT TEST DRST WIN DET peakdet

* wire loads
Xw_pclk   PCLK   VSS cparasitic c=8f
Xw_win    WIN    VSS cparasitic c=4f
Xw_rstn   RSTN   VSS cparasitic c=6f
Xw_pre    PRE    VSS cparasitic c=4f
Xw_datap  DATAP  VSS cparasitic c=2f
Xw_tests  TESTS  VSS cparasitic c=4f
Xw_ant    ANT    VSS cparasitic c=15f
Xw_rate0  RATE0  VSS cparasitic c=4f
Xw_rate1  RATE1  VSS cparasitic c=4f
Xw_rateq0 RATEQ0 VSS cparasitic c=6f
Xw_rateq1 RATEQ1 VSS cparasitic c=6f

.ends uwbtx
