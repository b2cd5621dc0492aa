biasstart: PTAT bias after a 10 us VIN ramp, and its change over VIN
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply ramp
vvin vsupply 0 pwl(0 0 1u 0 11u {vdd})
rvin vsupply vin 0.1

xldo vin vout 0 dvdd iq_mode ptat_mode test gavrefless_ldo
rload vout 0 1.2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xldo.xcore.xptat.bias_s)
dc vvin 1.62 1.98 0.36
let change = (v(xldo.xcore.xptat.bias_s)[1] / v(xldo.xcore.xptat.bias_s)[0] - 1) * 100
echo "ptat_vin_change_pct = $&change"
save v(vsupply) v(xldo.xcore.xptat.bias_s)
tran 0.1u 150u 0 0.5u
let bias = v(xldo.xcore.xptat.bias_s)
wrdata biasstart.txt bias v(vsupply)
.endc
.end
