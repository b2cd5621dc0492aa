vinref: VIN to the reference at 1 kHz and 1 mA, as VOUT per volt of VIN through the PTAT current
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

* test current into the reference diode, off in the first run
iinj iref pvss dc 0 ac 0

.control
set num_threads=1
* where gmin and source stepping fail, the operating point comes from a 400 us transient without a
* supply ramp, in which the regulator starts; the default of 10 us leaves it unsettled
optran 1 1 1 100n 400u 0
op
let iptat = i(vbias)

* ptat current per volt of vin
ac lin 1 1e3 1e3
let line = mag(i(vbias))

* vout per unit of current in the reference diode
alter @vvin[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 1e3 1e3
let gain = mag(v(vout)) / mag(i(vbias) + 1)

let reference = ac1.line * gain * 1000
let share = ac1.line / op1.iptat * 100
echo "ref_line_mv_per_v = $&reference"
echo "iptat_line_pct_per_v = $&share"
.endc
.end
