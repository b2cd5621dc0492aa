stackvgs: gate-source voltages of the feedback stack, forced current, core alone
.include $ROOT/spice/gavrefless_ldo.spice

vvin vin 0 {vdd}

* core with its reference diode on VIN, so the comparator is unbiased and the stack carries only the
* forced current; the core, not the amplifier, is instantiated, since the drawn core is one flat cell
xcore vin 0 vout gate icopy iq iqb vin vin ldo_core
viq iq 0 0
viqb iqb 0 {vdd}
vicopy icopy 0 0
istack 0 vout 2u

.control
set num_threads=1
save v(xcore.xea.nb) v(xcore.xea.fb)

* stack current at 2 uA (K_P/K_N times 1 uA) and at the rhigh corners of I_PTAT
let scale = vector(3)
let scale[0] = 1
let scale[1] = 0.8
let scale[2] = 1.333
let na = vector(3)
let boost = vector(3)
let index = 0
while index < 3
  let current = 2e-6 * scale[index]
  alter istack dc = $&current
  op
  let na[index] = v(xcore.xea.nb)
  let boost[index] = v(xcore.xea.fb) - v(xcore.xea.nb)
  let index = index + 1
end

let vgs_na = na[0] * 1000
let vgs_boost = boost[0] * 1000
let stack = (na[0] + boost[0]) * 1000
let rhigh_wcs = (na[1] + boost[1] - na[0] - boost[0]) * 1000
let rhigh_bcs = (na[2] + boost[2] - na[0] - boost[0]) * 1000
echo "vgs_na_mv = $&vgs_na"
echo "vgs_boost_mv = $&vgs_boost"
echo "stack_mv = $&stack"
echo "rhigh_wcs_mv = $&rhigh_wcs"
echo "rhigh_bcs_mv = $&rhigh_bcs"
.endc
.end
