biasstart: PTAT bias after a 10 us VIN ramp, and its change over VIN
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply ramp
vvin vsupply 0 pwl(0 0 1u 0 11u {vdd})
rvin vsupply vin 0.1

.include $ROOT/benches/bias_meter.inc
rload vout 0 1.2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vbias)
dc vvin 1.62 1.98 0.36
let change = (i(vbias)[1] / i(vbias)[0] - 1) * 100
let iptat = vecmin(i(vbias)) * 1e6
echo "iptat_ua = $&iptat"
echo "ptat_vin_change_pct = $&change"
save v(vsupply) i(vbias)
tran 0.1u 150u 0 0.5u
let bias = i(vbias)
wrdata biasstart.txt bias v(vsupply)
.endc
.end
