loop: loop gain by Tian's method at the core's VOUT input, current-sink loads of 0 to 50 mA and resistive loads of 1 and 50 mA
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply
vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

* the top level, opened at the core's VOUT input: every path of the amplifier, the rate limit and
* the pass-current sense of the adaptive zero included, passes the probe there; the sense's current
* through the supply impedance would join the two sides of a probe at the pass gate
xcore pvin pvss y gate icopy iq iqb iref iref ldo_core
vtie x pvout 0
vinj y x dc 0 ac 1
iinj 0 x dc 0 ac 0
xpass pvin gate pvout sense pass_array
xlimit pvin pvss pvout gate sense limbias ilimit
xmux pvin pvss gate icopy test ptat ptatb iq iqb test_mux
xshift_iq pvin dvdd pvss iq_mode iq iqb level_shifter
xshift_ptat pvin dvdd pvss ptat_mode ptat ptatb level_shifter
.include $ROOT/benches/limbias.inc

* load: a current sink of v(sink) amperes, or a resistor that is open while the sink runs
vload vout nload 0
vsink sink 0 0
rload nload 0 1e12
xsink nload sink load_sink
.include $ROOT/benches/sink.inc

.control
set num_threads=1
* every analysis seeks its own operating point from scratch. The bench gives no nodesets: with the
* regulating state of tt as a hint, as the DC benches take it, its analyses at ss_cold and ff_hot gave
* no loop gain that could be measured. Where gmin and source stepping fail, a 1 ms transient without a
* supply ramp starts the regulator and lets it settle
optran 1 1 1 1u 1m 0
set wr_singlescale
set wr_vecnames
save v(x) v(y) i(vinj)
foreach load 0ma 100ua 1ma 50ma r1k2 r24
  alter vsink dc = 0
  alter rload = 1e12
  strcmp differs $load 100ua
  if $differs = 0
    alter vsink dc = 100u
  end
  strcmp differs $load 1ma
  if $differs = 0
    alter vsink dc = 1m
  end
  strcmp differs $load 50ma
  if $differs = 0
    alter vsink dc = 50m
  end
  strcmp differs $load r1k2
  if $differs = 0
    alter rload = 1.2k
  end
  strcmp differs $load r24
  if $differs = 0
    alter rload = 24
  end
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1m 100meg
  wrdata loop_{$load}_v.txt v(x) v(y)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1m 100meg
  wrdata loop_{$load}_i.txt i(vinj)
end
.endc
.end
