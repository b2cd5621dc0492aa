pulldown: pin pull-down, its current with the pin driven to DVDD and the level of an open pin that leaks
* the drawn cell twice: a tester drives one pin to DVDD, the other is open with 100 nA leaking in from DVDD
xdriven pin dvdd 0 pin_pulldown
xopen open dvdd 0 pin_pulldown

vdvdd dvdd 0 {dvdd}
vtester pin 0 {dvdd}
ileak dvdd open 100n

.control
set num_threads=1
save i(vtester) v(open)
op
let pin_current_ua = -i(vtester) * 1e6
let open_level_mv = v(open) * 1000
echo "pin_current_ua = $&pin_current_ua"
echo "open_level_mv = $&open_level_mv"
.endc
.end
