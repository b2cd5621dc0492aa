limitloop: loop gain of the current limit by Tian's method at the pass gate, in the board short and at 6 Ohm
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply
vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

* the top level, opened at the pass gate; the limit drives the core's side, so that its loop passes the probe
xcore pvin pvss pvout x icopy iq iqb iref iref ldo_core
vinj y x dc 0 ac 1
iinj 0 x dc 0 ac 0
xpass pvin y pvout sense pass_array
xlimit pvin pvss pvout x sense limbias ilimit
xmux pvin pvss y icopy test ptat ptatb iq iqb test_mux
xshift_iq pvin dvdd pvss iq_mode iq iqb level_shifter
xshift_ptat pvin dvdd pvss ptat_mode ptat ptatb level_shifter
.include $ROOT/benches/limbias.inc
.include $ROOT/benches/regulating_core.inc

* load, stepped down from 50 mA so that each operating point starts from the last
vload vout nload 0
rload nload 0 24

.control
set num_threads=1

* where gmin and source stepping fail, the operating point comes from a 1 ms transient without a
* supply ramp, in which the regulator starts and settles; 100 us left the short at ss_cold out of limit
optran 1 1 1 1u 1m 0
set wr_singlescale
set wr_vecnames
save v(x) v(y) i(vinj) i(vload)
dc rload 24 6 -0.25

* VOUT near half its value; the operating point must be in limit
alter rload = 6
op
let load = i(vload)
if load < 50m
  echo "the operating point at 6 Ohm is not in limit"
  quit 1
end
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 1 100meg
wrdata loop_overload_v.txt v(x) v(y)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 100meg
wrdata loop_overload_i.txt i(vinj)

* board short of 5 mOhm
alter rload = 5m
op
let load = i(vload)
if load < 50m
  echo "the operating point in the short is not in limit"
  quit 1
end
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 1 100meg
wrdata loop_short_v.txt v(x) v(y)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 100meg
wrdata loop_short_i.txt i(vinj)
.endc
.end
