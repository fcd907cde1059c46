uwbtx sleep bench: supply current in power-down, bench clock stopped
* Measures the macro's supply current (Vsup, behind the bond wire) with EN low and CLK held low,
* every other input high (the level at which the input gates leak most into the unpowered VDDV
* side), averaged over the last 200 ns of a 400 ns transient from the operating point (not from
* .op). Pin drivers sit on their own supply (vdrv) and are not counted.
* Feeds row sleep (i_ua) at ff_hot.
.include $ROOT/benches/sources.inc
.include $ROOT/cells/uwbtx.spice

Xdut vdd 0 clk en rate0 rate1 pen data test drst ant det vddv uwbtx

Vhi hi 0 {vdd}
Vlo lo 0 0
Xclk lo clk vdrv 0 pindrv
Xen lo en vdrv 0 pindrv
Xr0 hi rate0 vdrv 0 pindrv
Xr1 hi rate1 vdrv 0 pindrv
Xpe hi pen vdrv 0 pindrv
Xda hi data vdrv 0 pindrv
Xte hi test vdrv 0 pindrv
Xdr hi drst vdrv 0 pindrv

.save v(vddv) i(vsup)
.tran 100p 400n
.control
run
meas tran i_avg avg i(vsup) from=200n to=400n
meas tran vddv_end find v(vddv) at=400n
let i_ua = -i_avg * 1e6
let vddv_mv = vddv_end * 1e3
echo "i_ua = $&i_ua"
echo "vddv_mv = $&vddv_mv"
.endc
.end
