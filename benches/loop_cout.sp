loop_cout: loop gain by Tian's method at 1 and 50 mA over a grid of output capacitance and ESR
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply
vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

* the top level, opened at the pass gate for the probe
xcore pvin pvss pvout x icopy iq iqb iref iref ldo_core
vinj y x dc 0 ac 1
iinj 0 x dc 0 ac 0
xpass pvin y pvout sense pass_array
* the limit drives the core's side, so that its loop passes the probe as well
xlimit pvin pvss pvout x sense limbias ilimit
xmux pvin pvss y icopy test ptat ptatb iq iqb test_mux
xshift_iq pvin dvdd pvss iq_mode iq iqb level_shifter
xshift_ptat pvin dvdd pvss ptat_mode ptat ptatb level_shifter
.include $ROOT/benches/limbias.inc

* load
vload vout nload 0
iload nload 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(y) i(vinj)

* board capacitor and its ESR from board.inc, changed in place
foreach cap 0.47u 0.68u 1u 1.5u 2.2u 3.3u 4.7u
  alter cout = $cap
  foreach esr 5m 20m 100m 0.5
    alter resr = $esr
    foreach load 1ma 50ma
      if $load eq 1ma
        alter iload dc = 1m
      end
      if $load eq 50ma
        alter iload dc = 50m
      end
      alter @vinj[acmag] = 1
      alter @iinj[acmag] = 0
      ac dec 20 1 100meg
      wrdata loop_{$cap}_{$esr}_{$load}_v.txt v(x) v(y)
      alter @vinj[acmag] = 0
      alter @iinj[acmag] = 1
      ac dec 20 1 100meg
      wrdata loop_{$cap}_{$esr}_{$load}_i.txt i(vinj)
    end
  end
end
.endc
.end
