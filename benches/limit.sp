limit: current limit, the load resistance stepped from 30 down to 0.125 Ohm
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply
vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

xldo pvin pvout pvss dvdd iq_mode ptat_mode test ten tck tdi limbias gavrefless_ldo
.include $ROOT/benches/limbias.inc
.include $ROOT/benches/regulating_top.inc

* load, 40 mA at the start of the sweep
vload vout nload 0
rload nload 0 30

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload) v(vout) i(vvin)
dc rload 30 0.125 -0.125
wrdata limit.txt i(vload) v(vout) i(vvin)
.endc
.end
