startup: VOUT after a 10 us VIN ramp, at the load {iload}
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply ramp
vvin vsupply 0 pwl(0 0 1u 0 11u {vdd})
rvin vsupply vin 0.1

xldo pvin pvout pvss dvdd iq_mode ptat_mode test ten tck tdi limbias gavrefless_ldo
.include $ROOT/benches/limbias.inc

* resistive load, so that it draws nothing before VOUT rises
rload vout 0 {1.2/iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vsupply) i(vvin)
tran 0.1u 600u 0 0.5u
wrdata startup.txt v(vout) v(vsupply) i(vvin)
.endc
.end
