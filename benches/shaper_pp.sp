shaper_pp: the shaper alone into the antenna, both polarities
* ------------------------------------------------------------------------------------------------
* shaper_pp.sp               shaper leaf into 50 ohm and 150 fF
* ------------------------------------------------------------------------------------------------
* The shaper alone, VDDV ideal at the corner's supply, ANT into the bench's antenna (50 ohm in
* parallel with 150 fF, sources.inc). PCLK rises at 8, 18, 28 and 38 ns with DATA 1, 0, 1, 0;
* the pulses at 28 ns (positive) and 38 ns (negative) are read. RSTN rises at 1 ns, PRE falls at
* 4 ns. Prints each polarity's pp and the smaller.
.include $ROOT/benches/sources.inc

Xsh vdd 0 pclk data pre rstn ant win shaper
Cwin win 0 5f

Vpclk pclk_s 0 PWL(0 0 8n 0 8.04n {vdd} 9.25n {vdd} 9.29n 0 18n 0 18.04n {vdd} 19.25n {vdd} 19.29n 0
+ 28n 0 28.04n {vdd} 29.25n {vdd} 29.29n 0 38n 0 38.04n {vdd} 39.25n {vdd} 39.29n 0)
Xpclk pclk_s pclk vdrv 0 pindrv
Vpre pre_s 0 PWL(0 {vdd} 4n {vdd} 4.04n 0)
Xpre pre_s pre vdrv 0 pindrv
Vrstn rstn_s 0 PWL(0 0 1n 0 1.04n {vdd})
Xrstn rstn_s rstn vdrv 0 pindrv
Vdata data_s 0 PWL(0 {vdd} 12.83n {vdd} 12.87n 0 22.83n 0 22.87n {vdd} 32.83n {vdd} 32.87n 0)
Xdata data_s data vdrv 0 pindrv

.tran 1p 40.2n 0 2p
.save v(ant)

.control
run
meas tran apmax MAX v(ant) from=28n to=30n
meas tran apmin MIN v(ant) from=28n to=30n
meas tran anmax MAX v(ant) from=38n to=40n
meas tran anmin MIN v(ant) from=38n to=40n
let pp_pos_mv = 1000*(apmax - apmin)
let pp_neg_mv = 1000*(anmax - anmin)
let pp_min_mv = min(pp_pos_mv, pp_neg_mv)
echo "pp_pos_mv = $&pp_pos_mv"
echo "pp_neg_mv = $&pp_neg_mv"
echo "pp_min_mv = $&pp_min_mv"
.endc
.end
