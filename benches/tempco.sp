tempco: VOUT and the stack terms from -40 to 105 C at 1 mA
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

.include $ROOT/benches/bias_meter.inc
* 1 mA load
vsink sink 0 1m
xsink vout sink load_sink
.include $ROOT/benches/sink.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xcore.xea.fb) v(xcore.xea.nb) i(vbias)
dc temp -40 105 14.5
let fb = v(xcore.xea.fb)
let nb = v(xcore.xea.nb)
let iptat = vecmin(i(vbias)) * 1e6
echo "iptat_ua = $&iptat"
wrdata tempco.txt v(vout) v(fb) v(nb)
.endc
.end
