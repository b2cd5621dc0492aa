gavrefless_ldo model: VOUT against temperature
.control
pre_osdi ${osdi}
.endc

.model ldo gavrefless_ldo ${parameters}
vvin vin 0 ${vin}
nldo vin vout 0 ldo
iload vout 0 ${load}

.control
set wr_singlescale
set wr_vecnames
save v(vout)
dc temp ${temperatures}
wrdata ${folder}/${table} v(vout)
.endc
.end
