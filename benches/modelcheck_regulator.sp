modelcheck regulator: VOUT of the transistor-level regulator against temperature
.include ${header}
.include ${netlist}
.include ${pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ${root}/benches/board.inc
.include ${root}/benches/normal_mode.inc

vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

.include ${root}/benches/bias_meter.inc
vsink sink 0 ${load}
xsink vout sink load_sink
.include ${root}/benches/sink.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
dc temp ${temperatures}
wrdata ${folder}/regulator.txt v(vout)
.endc
.end
