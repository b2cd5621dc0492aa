# level_shifter: DVDD inverter, VIN latch, output buffers and DVDD detector, drawn with the kit's device generators

# transistors: total W, L and fingers (um), as in xschem/level_shifter.sch
set mos {
    M1 {0.5 0.13 1}  M2 {0.3 0.13 1}
    M3 {0.5 1 1}     M4 {2 0.45 1}    M5 {0.3 4 1}    M6 {2 0.45 1}   M7 {2 0.45 1}
    M8 {1 0.4 1}     M9 {0.5 0.45 1}  M10 {1 0.4 1}   M11 {0.5 0.45 1}
    M12 {0.3 8 1}    M13 {0.3 1 1}    M14 {0.5 0.45 1}
    M15 {0.3 2 1}    M16 {2 0.45 1}   M17 {0.3 2 1}
}

# space between guard rings (um): of different wells or kinds, and of one kind and well
set gap 2.0
set matchgap 1.0

source layout/procs.tcl

# rows, bottom up: name, model, size, drain, gate, source, body
# the latch's two halves in mirror order in the middle row: load, input, input, load
set plan {
    {
        {XM2 sg13_lv_nmos M2 inb in vss vss}
        {XM14 sg13_hv_nmos M14 nodvdd dvdd vss vss}
        {XM16 sg13_hv_nmos M16 dvdd_ok nodvdd vss vss}
        {XM7 sg13_hv_nmos M7 latch nodvdd vss vss}
        {XM9 sg13_hv_nmos M9 out latchb vss vss}
        {XM11 sg13_hv_nmos M11 outb out vss vss}
    }
    {
        {XM3 sg13_hv_pmos M3 latchb latch vin vin}
        {XM4 sg13_hv_nmos M4 latchb in vss vss}
        {XM6 sg13_hv_nmos M6 latch inb vss vss}
        {XM5 sg13_hv_pmos M5 latch latchb vin vin}
    }
    {
        {XM1 sg13_lv_pmos M1 inb in dvdd dvdd}
        {XM13 sg13_hv_pmos M13 nodvdd dvdd diode diode}
        {XM12 sg13_hv_pmos M12 diode diode vin vin}
        {XM15 sg13_hv_pmos M15 dvdd_ok nodvdd vin vin}
        {XM17 sg13_hv_pmos M17 nodvdd dvdd_ok vin vin}
        {XM8 sg13_hv_pmos M8 out latchb vin vin}
        {XM10 sg13_hv_pmos M10 outb out vin vin}
    }
}
leaf level_shifter $plan {vin dvdd vss in out outb}
