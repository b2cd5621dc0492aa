ilimitalone: the limit on its own, a slice current into sense against a resistive pull on the gate
.include $ROOT/spice/gavrefless_ldo.spice

* supplies, VOUT held at 1.2 V
vvin vin 0 {vdd}
vvout vout 0 1.2
xlimit vin 0 vout gate sense limbias ilimit
.param limbias = {rsh_rhigh > 1500 ? 0.5u : (rsh_rhigh < 1200 ? 1.9u : 0.94u)}
ilimbias limbias 0 {limbias}

* slice current, and the gate held low through 100 kOhm
isense vin sense 0
rgate gate 0 100k

.control
set num_threads=1
save v(gate) v(sense) i(vvin) i(vvout)
dc isense 0 700u 2u
meas dc trip_a when v(gate)=0.5 cross=1
meas dc hold_v find v(sense) at=300u
let trip = trip_a * 1e6
let hold = (hold_v - 1.2) * 1e3
let iq = -(i(vvin)[0] + i(vvout)[0]) * 1e6
echo "trip_ua = $&trip"
echo "hold_mv = $&hold"
echo "iq_ua = $&iq"
.endc
.end
