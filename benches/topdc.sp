topdc: VOUT of the drawn macro at 1 and 50 mA, through the package, with the test pins open
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

xdut pvin pvout pvss dvdd iq_mode ptat_mode test ten tck tdi gavrefless_ldo

* supply
vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

* load
vload vout nload 0
iload nload 0 1m

.control
set num_threads=1
save v(vout)
dc iload 1m 50m 49m
let vout_1ma = v(vout)[0]
let vout_50ma = v(vout)[1]
let error = vecmax(abs(v(vout) - 1.2)) * 1000
echo "vout_1ma_v = $&vout_1ma"
echo "vout_50ma_v = $&vout_50ma"
echo "vout_error_mv = $&error"
.endc
.end
