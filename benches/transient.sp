transient: start-up, then 5 to 50 to 5 mA with 100 ns edges
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply ramp
vvin vsupply 0 pwl(0 0 1u 0 11u {vdd})
rvin vsupply vin 0.1

xldo pvin pvout pvss dvdd iq_mode ptat_mode test ten tck tdi limbias gavrefless_ldo
.include $ROOT/benches/limbias.inc

* 5 mA base load and a 45 mA step, once the slowest corner has settled within 2 mV from its start-up
vload vout nload 0
rload nload 0 240
istep nload 0 pwl(0 0 500u 0 500.1u 45m 600u 45m 600.1u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vload)
tran 0.1u 700u 0 0.2u
wrdata tran.txt v(vout) i(vload)
.endc
.end
