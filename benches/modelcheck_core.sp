modelcheck core: multiplier, comparator and feedback stack, loop opened at the stack
.include ${header}
.include ${netlist}

vvin vin 0 {vdd}
xcore vin 0 stack gate icopy 0 vin ibias iref ldo_core
vbias iref ibias 0
vcopy vin icopy 0

* pass gate held where the pass array carries the fitted load, from the pass bench
vgate gate held 0
vshift held polynomial 0
bgate polynomial 0 v = v(vin) - (${source_gate})
istack 0 stack 2u
btemp tnode 0 v = temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(stack) v(xcore.xea_fb) v(xcore.xea_nb) i(vbias) i(vgate) v(tnode)

* heavy load and the other end of VIN at the corner's temperature
alter vshift dc = ${heavy_shift}
dc istack ${stack_sweep}
wrdata ${folder}/heavy.txt v(stack) i(vbias) i(vgate)
alter vshift dc = 0
alter vvin dc = ${line_vin}
dc istack ${stack_sweep}
wrdata ${folder}/line.txt v(stack) i(vbias) i(vgate)
alter vvin dc = ${vin}

dc istack ${stack_sweep} temp ${temperatures}
wrdata ${folder}/core.txt v(stack) v(xcore.xea_fb) v(xcore.xea_nb) i(vbias) i(vgate) v(tnode)
.endc
.end
