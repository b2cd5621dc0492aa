psrr: VIN to VOUT rejection at 1 mA
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply with a small-signal source
vvin vsupply 0 dc {vdd} ac 1
rvin vsupply vin 0.1

.include $ROOT/benches/bias_meter.inc
* 1 mA load
vsink sink 0 1m
xsink vout sink load_sink
.include $ROOT/benches/sink.inc

.control
set num_threads=1
* where gmin and source stepping fail, the operating point comes from a 400 us transient without a
* supply ramp, in which the regulator starts; the default of 10 us leaves it unsettled
optran 1 1 1 100n 400u 0
set wr_singlescale
set wr_vecnames
save v(vout) i(vbias)
op
let iptat = i(vbias) * 1e6
echo "iptat_ua = $&iptat"
ac dec 10 10 10meg
meas ac gain_1k find vdb(vout) at=1e3
let psrr = -gain_1k
echo "psrr_1khz_db = $&psrr"
meas ac gain_worst max vdb(vout) from=10 to=10meg
let psrr_min = -gain_worst
echo "psrr_min_db = $&psrr_min"
wrdata psrr.txt v(vout)
.endc
.end
