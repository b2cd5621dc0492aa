# test_mux: the PTAT copy's gate to TEST, its dump, and the pass-gate pull-up, drawn with the kit's device generators

# transistors: total W, L and fingers (um), as in xschem/test_mux.sch
set mos {
    M1 {2 0.45 1}  M2 {2 0.4 1}  M4 {2 0.45 1}  M5 {2 2 1}  M3 {10 0.4 2}
}

# space between guard rings (um): of different wells or kinds, and of one kind and well
set gap 2.0
set matchgap 1.0

source layout/procs.tcl

# one row: name, model, size, drain, gate, source, body
set plan {
    {
        {XM1 sg13_hv_nmos M1 test ptat icopy vss}
        {XM2 sg13_hv_pmos M2 icopy ptatb test vin}
        {XM4 sg13_hv_pmos M4 icopy ptat dump vin}
        {XM5 sg13_hv_pmos M5 dump dump vin vin}
        {XM3 sg13_hv_pmos M3 gate iqb vin vin}
    }
}
leaf test_mux $plan {vin vss gate icopy test ptat ptatb iq iqb}
