iq: VIN current at no load, from a transient
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply ramp
vvin vsupply 0 pwl(0 0 1u 0 11u {vdd})
rvin vsupply vin 0.1

xldo pvin pvout pvss dvdd iq_mode ptat_mode test ten tck tdi limbias gavrefless_ldo
.include $ROOT/benches/limbias.inc
.include $ROOT/benches/regulating_top.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vvin)
tran 0.2u 500u 0 1u
wrdata iq.txt i(vvin)
.endc
.end
