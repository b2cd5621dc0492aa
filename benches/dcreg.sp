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
vsink sink 0 1m
xsink nload sink load_sink
.include $ROOT/benches/sink.inc

.control
set num_threads=1

* where gmin and source stepping fail, the first point comes from a 300 us transient, in which the
* regulator starts; that point, at no load, is left out, since no Newton iteration has refined it
optran 1 1 1 100n 300u 0
save v(vout) i(vbias)
dc vsink 0 50m 1m
let last = length(v(vout)) - 1
let loaded = v(vout)[1,last]
let vmin = vecmin(loaded)
let vmax = vecmax(loaded)
let iptat = vecmin(i(vbias)[1,last]) * 1e6
let reg = abs(v(vout)[1] - v(vout)[last]) * 1000
echo "vout_min_v = $&vmin"
echo "vout_max_v = $&vmax"
echo "load_reg_mv = $&reg"
echo "iptat_ua = $&iptat"
.endc
.end
