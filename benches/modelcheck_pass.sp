modelcheck pass: source-gate voltage of the pass array against its current and temperature
.include ${header}
.include ${netlist}

vvin vin 0 {vdd}
vsg vin gate 0.7
xpass vin gate drain sense pass_array
vdrain drain 0 ${vout_nominal}
* the sense slice's current goes to the limit, not to vout
vsense sense 0 ${vout_nominal}
btemp tnode 0 v = temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdrain) v(tnode)
dc vsg 0.2 ${vin} 2m temp ${temperatures}
wrdata ${folder}/pass.txt i(vdrain) v(tnode)
.endc
.end
