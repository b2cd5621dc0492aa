ptatcopy: PTAT copy into TEST at 0.6 V against the error-amplifier bias
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc

* supply
vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

* PTAT mode lines through DVDD buffers
vptat ptat_in 0 {dvdd}
rptat ptat_in ptat_a 1k
vnormal iq_in 0 0
riq iq_in iq_a 1k
xbuf_iq iq_mode iq_a dvdd 0 sg13g2_buf_1
xbuf_ptat ptat_mode ptat_a dvdd 0 sg13g2_buf_1

* the top level, with an ammeter in the error-amplifier bias between the core's two bias ports
xcore pvin pvss pvout gate icopy iq iqb ibias iref ldo_core
vbias iref ibias 0
xpass pvin gate pvout sense pass_array
xlimit pvin pvss pvout gate sense limbias ilimit
xmux pvin pvss gate icopy test ptat ptatb iq iqb test_mux
xshift_iq pvin dvdd pvss iq_mode iq iqb level_shifter
xshift_ptat pvin dvdd pvss ptat_mode ptat ptatb level_shifter
.include $ROOT/benches/limbias.inc
.include $ROOT/benches/regulating_core.inc

* tester on TEST
vtester tester 0 0.6
rtester tester test 1k

* 1 mA load
vsink sink 0 1m
xsink vout sink load_sink
.include $ROOT/benches/sink.inc

.control
set num_threads=1
* where gmin and source stepping fail, the operating point comes from a 400 us transient without a
* supply ramp, in which the regulator starts; the default of 10 us leaves it unsettled
optran 1 1 1 100n 400u 0
save i(vbias) i(vtester) v(test)
op
let ibias = i(vbias) * 1e6
let itest = -i(vtester) * 1e6
let error = (itest / ibias - 1) * 100
echo "error_pct = $&error"
echo "itest_ua = $&itest"
echo "ibias_ua = $&ibias"
.endc
.end
