tempco: VOUT and the stack terms from -40 to 105 C at 1 mA
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/normal_mode.inc

vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

xldo vin vout 0 dvdd iq_mode ptat_mode test gavrefless_ldo
iload vout 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xldo.xcore.xea.fb) v(xldo.xcore.xea.nb)
dc temp -40 105 24.1666667
let fb = v(xldo.xcore.xea.fb)
let nb = v(xldo.xcore.xea.nb)
wrdata tempco.txt v(vout) v(fb) v(nb)
.endc
.end
