biasstart: PTAT bias after a 10 us VIN ramp, and its change over VIN once started
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply ramp, then VIN at 1.62 and at 1.98 V; the change over VIN is read from the running bias,
* since a DC sweep can land on the multiplier's zero-current solution at ss and -40 C, where the
* start-up chain is off and only its kick capacitor starts the bias
vvin vsupply 0 pwl(0 0 1u 0 11u {vdd} 100u {vdd} 110u 1.62 160u 1.62 170u 1.98 230u 1.98)
rvin vsupply vin 0.1

.include $ROOT/benches/bias_meter.inc
rload vout 0 1.2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsupply) i(vbias)
tran 0.1u 230u 0 0.5u
meas tran low find i(vbias) at=155u
meas tran high find i(vbias) at=225u
let change = (high / low - 1) * 100
let iptat = min(low, high) * 1e6
echo "iptat_ua = $&iptat"
echo "ptat_vin_change_pct = $&change"
let bias = i(vbias)
wrdata biasstart.txt bias v(vsupply)
.endc
.end
