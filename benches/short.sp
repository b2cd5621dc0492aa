short: start-up, then a board short of 5 mOhm for 100 us and its release, with a current-sink load of {iload}
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

* supply
* VIN ramps up as in the transient bench, so that the start-up, not a DC solution, brings VOUT up
vvin vsupply 0 pwl(0 0 1u 0 11u {vdd})
rvin vsupply vin 0.1

xldo pvin pvout pvss dvdd iq_mode ptat_mode test ten tck tdi limbias gavrefless_ldo
.include $ROOT/benches/limbias.inc

* the sink starts at 1 mA, where the operating point converges, and reaches its load by 20 us
vload vout nload 0
* the sink comes on once the slowest corner has started, and pulls its current whatever VOUT is
iload nload 0 pwl(0 0 400u 0 410u {iload})

* short from 40 to 140 us with 100 ns edges; the conductance ramps, since an ideal switch
* that breaks the current of the package inductance stops the time step
bshort vout 0 i = v(vout) * 200 * v(short)
vshort short 0 pwl(0 0 450u 0 450.1u 1 550u 1 550.1u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vvin) v(short)
tran 20n 800u 0 0.2u
wrdata short.txt v(vout) i(vvin) v(short)
.endc
.end
