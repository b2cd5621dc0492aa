# pin_pulldown: the long, narrow NMOS that holds an open test pin low, drawn with the kit's device generator

# transistor: total W, L and fingers (um), as in xschem/pin_pulldown.sch
set mos {
    M1 {0.15 5 1}
}

# space left of the guard ring (um), and between rings of one kind and well
set gap 2.0
set matchgap 1.0

source layout/procs.tcl

# one row: name, model, size, drain, gate, source, body
set plan {
    {
        {XM1 sg13_lv_nmos M1 pin dvdd vss vss}
    }
}
leaf pin_pulldown $plan {pin dvdd vss}
