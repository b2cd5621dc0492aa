short: board short of 5 mOhm for 100 us and its release, with a current-sink load of {iload}
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply
vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

xldo pvin pvout pvss dvdd iq_mode ptat_mode test ten tck tdi limbias gavrefless_ldo
.include $ROOT/benches/limbias.inc

* the sink starts at 1 mA, where the operating point converges, and reaches its load by 20 us
vload vout nload 0
iload nload 0 pwl(0 1m 10u 1m 20u {iload})

* short from 40 to 140 us with 100 ns edges; the conductance ramps, since an ideal switch
* that breaks the current of the package inductance stops the time step
bshort vout 0 i = v(vout) * 200 * v(short)
vshort short 0 pwl(0 0 40u 0 40.1u 1 140u 1 140.1u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vvin) v(short)
tran 20n 450u 0 50n
wrdata short.txt v(vout) i(vvin) v(short)
.endc
.end
