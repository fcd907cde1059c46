* blk_pwrgate: power gate block bench, sleep and two wakes
* ------------------------------------------------------------------------------------------------
* blk_pwrgate.sp               power gate alone, sleep and wake
* ------------------------------------------------------------------------------------------------
* Design bench for the wake and sleep rows (not a sign-off row). Sleep current from a transient
* with EN low; a wake from a discharged VDDV and one from about 0.7 VDD after a short sleep: EN
* to VDDV at 0.9 VDD, EN to RSTN, RSTN's margin after VDDV is good, VDDV where power-good fires,
* and power-good free of blips at the second wake; inrush; VDDV under a 400 MHz pulse load; RSTN
* falling with EN. The rest of the macro on VDDV is 10 kohm (the X divider), 3 pF and an ideal
* current load (1.5 mA plus 4 mA x 100 ps at 400 MHz). EN comes through pindrv on its own
* supply, so i(vsup) is the block's and its load's alone.

.include $ROOT/benches/sources.inc

Xdut vdd 0 en vddv rstn pwrgate

Vpin vpin 0 {vdd}
Xdrv enin en vpin 0 pindrv
* EN: sleep 0-10 ns, wake at 10 ns, sleep at 40 ns, wake again at 115 ns (VDDV then about 0.7 VDD)
Ven enin 0 PWL(0 0 10n 0 10.04n {vdd} 40n {vdd} 40.04n 0 115n 0 115.04n {vdd})

Rload vddv 0 10k
Cload vddv 0 3p
Idc   vddv 0 PWL(0 0 22n 0 22.1n 1.5m 36n 1.5m 36.1n 0)
Ipk   vddv 0 PULSE(0 4m 25n 20p 20p 100p 2.5n 4)

.options method=gear reltol=1e-4
.control
save v(vddv) v(vdd) v(rstn) v(en) i(vsup) v(xdut.hg) v(xdut.dly) v(xdut.pgn) v(xdut.pg)
tran 5p 130n

* ------------------------------------------------------------------------------------------------
* sleep, EN low from the operating point (5-10 ns)
* ------------------------------------------------------------------------------------------------
meas tran isl avg i(vsup) from=5n to=10n
meas tran rstn_sleep max v(rstn) from=1n to=10n
meas tran vdd_ref avg v(vdd) from=5n to=10n

* ------------------------------------------------------------------------------------------------
* wake from a discharged VDDV
* ------------------------------------------------------------------------------------------------
meas tran vddv_start1 find v(vddv) at=10n
meas tran ten1 when v(en)=0.6 rise=1
meas tran t90a when v(vddv)='0.9*vdd' rise=1
meas tran trsa when v(rstn)='0.5*vdd' rise=1
meas tran vpga find v(vddv) when v(xdut.pgn)='0.5*vdd' fall=1
meas tran ipk min i(vsup) from=10n to=22n
meas tran thg when v(xdut.hg)='0.5*vdd' fall=1
meas tran tdly when v(xdut.dly)='0.5*vdd' rise=1
* awake, before the load steps in (10 kohm load)
meas tran iawk avg i(vsup) from=19n to=21n
meas tran vddv_idle avg v(vddv) from=20n to=22n
* 1.5 mA plus 4 mA x 100 ps peaks
meas tran vddv_min min v(vddv) from=22n to=36n
* RSTN falls with EN
meas tran tenf when v(en)=0.6 fall=1
meas tran trsf when v(rstn)='0.5*vdd' fall=1

* ------------------------------------------------------------------------------------------------
* wake from about 0.7 VDD
* ------------------------------------------------------------------------------------------------
meas tran vddv_start2 find v(vddv) at=115n
meas tran ten2 when v(en)=0.6 rise=2
meas tran t90b when v(vddv)='0.9*vdd' rise=2
meas tran trsb when v(rstn)='0.5*vdd' rise=2
meas tran vpgb find v(vddv) when v(xdut.pgn)='0.5*vdd' fall=2
* power-good must not blip while the comparator starts
meas tran pgmax max v(xdut.pg) from=115n to=116.5n

let i_sleep_ua     = -isl*1e6
let rstn_sleep_v   = rstn_sleep
let start1_pct     = 100*vddv_start1/vdd_ref
let t90_full_ns    = (t90a-ten1)*1e9
let trstn_full_ns  = (trsa-ten1)*1e9
let margin_full_ns = (trsa-t90a)*1e9
let vpg_full_pct   = 100*vpga/vdd_ref
let inrush_ma      = -ipk*1e3
let gate_rc_ns     = (thg-ten1)*1e9
let delay_rc_ns    = (tdly-ten1)*1e9
let i_awake_ua     = (-iawk - vddv_idle/1e4)*1e6
let vddv_idle_pct  = 100*vddv_idle/vdd_ref
let vddv_min_pct   = 100*vddv_min/vdd_ref
let rstn_fall_ns   = (trsf-tenf)*1e9
let start2_pct     = 100*vddv_start2/vdd_ref
let t90_part_ns    = (t90b-ten2)*1e9
let trstn_part_ns  = (trsb-ten2)*1e9
let margin_part_ns = (trsb-t90b)*1e9
let vpg_part_pct   = 100*vpgb/vdd_ref
let pg_blip_v      = pgmax
echo "i_sleep_ua = $&i_sleep_ua"
echo "rstn_sleep_v = $&rstn_sleep_v"
echo "start1_pct = $&start1_pct"
echo "t90_full_ns = $&t90_full_ns"
echo "trstn_full_ns = $&trstn_full_ns"
echo "margin_full_ns = $&margin_full_ns"
echo "vpg_full_pct = $&vpg_full_pct"
echo "inrush_ma = $&inrush_ma"
echo "gate_rc_ns = $&gate_rc_ns"
echo "delay_rc_ns = $&delay_rc_ns"
echo "i_awake_ua = $&i_awake_ua"
echo "vddv_idle_pct = $&vddv_idle_pct"
echo "vddv_min_pct = $&vddv_min_pct"
echo "rstn_fall_ns = $&rstn_fall_ns"
echo "start2_pct = $&start2_pct"
echo "t90_part_ns = $&t90_part_ns"
echo "trstn_part_ns = $&trstn_part_ns"
echo "margin_part_ns = $&margin_part_ns"
echo "vpg_part_pct = $&vpg_part_pct"
echo "pg_blip_v = $&pg_blip_v"
.endc
.end
