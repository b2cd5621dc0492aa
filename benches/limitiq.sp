limitiq: current of the limit at no load, from a transient
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply ramp
vvin vsupply 0 pwl(0 0 1u 0 11u {vdd})
rvin vsupply vin 0.1

* gavrefless_ldo opened up, with ammeters in the limit's supply, output and sense pins
xcore pvin pvss pvout gate icopy iq iqb iref iref ldo_core
xpass pvin gate pvout sense pass_array
xlimit limit_vin pvss limit_vout gate limit_sense limbias ilimit
vlimit_vin pvin limit_vin 0
vlimit_vout pvout limit_vout 0
vlimit_sense sense limit_sense 0
xmux pvin pvss gate icopy test ptat ptatb iq iqb test_mux
xshift_iq pvin dvdd pvss iq_mode iq iqb level_shifter
xshift_ptat pvin dvdd pvss ptat_mode ptat ptatb level_shifter
.include $ROOT/benches/limbias.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vlimit_vin) i(vlimit_vout) i(vlimit_sense)
tran 0.2u 400u 0 1u
wrdata limitiq.txt v(vout) i(vlimit_vin) i(vlimit_vout) i(vlimit_sense)
.endc
.end
