linestep: VIN stepped from 1.62 to 1.98 V and back with 1 us edges, at the load {iload}
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* start-up at the low end of the range, then the steps once ss_cold has settled within 2 mV;
* the steps span the whole range whatever the corner's own VIN
.param vin_low = 1.62
.param vin_high = 1.98
vvin vsupply 0 pwl(0 0 1u 0 11u {vin_low} 500u {vin_low} 501u {vin_high} 900u {vin_high} 901u {vin_low})
rvin vsupply vin 0.1

xldo pvin pvout pvss dvdd iq_mode ptat_mode test ten tck tdi limbias gavrefless_ldo
.include $ROOT/benches/limbias.inc

* resistive load, so that it draws nothing before VOUT rises
rload vout 0 {1.2/iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vsupply)
tran 0.1u 1300u 0 0.5u
wrdata linestep.txt v(vout) v(vsupply)
.endc
.end
