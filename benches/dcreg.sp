dcreg: VOUT over loads of 1 to 50 mA
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply
vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

.include $ROOT/benches/bias_meter.inc

* load
vload vout nload 0
iload nload 0 1m

.control
set num_threads=1

* a failed operating point falls back on a transient one; ramp its sources over 300 us, as the
* regulator starts, since the default ramp leaves it off with the ideal sink pulling VOUT below ground
optran 1 1 1 100n 300u 0
save v(vout) i(vbias)
dc iload 1m 50m 1m
let last = length(v(vout)) - 1
let vmin = vecmin(v(vout))
let vmax = vecmax(v(vout))
let iptat = vecmin(i(vbias)) * 1e6
let reg = abs(v(vout)[0] - v(vout)[last]) * 1000
echo "vout_min_v = $&vmin"
echo "vout_max_v = $&vmax"
echo "load_reg_mv = $&reg"
echo "iptat_ua = $&iptat"
.endc
.end
