topdc: VOUT of the drawn macro over loads of 1 to 50 mA, through the package, with the test pins open
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

xdut pvin pvout pvss dvdd iq_mode ptat_mode test ten tck tdi limbias gavrefless_ldo
.include $ROOT/benches/limbias.inc

* supply
vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

* load
vload vout nload 0
vsink sink 0 1m
xsink nload sink load_sink
.include $ROOT/benches/sink.inc

* one step from 1 to 50 mA finds no operating point at tt on the extracted macro, so the load rises by 1 mA
.control
set num_threads=1
* where gmin and source stepping fail, the first point comes from a 400 us transient without a supply
* ramp, in which the regulator starts; that point, at no load, is left out, since no Newton iteration
* has refined it
optran 1 1 1 100n 400u 0
save v(vout)
dc vsink 0 50m 1m
let last = length(v(vout)) - 1
let vout_1ma = v(vout)[1]
let vout_50ma = v(vout)[last]
let error = vecmax(abs(v(vout)[1,last] - 1.2)) * 1000
echo "vout_1ma_v = $&vout_1ma"
echo "vout_50ma_v = $&vout_50ma"
echo "vout_error_mv = $&error"
.endc
.end
