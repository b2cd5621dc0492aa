corebias: error-amplifier bias current of the core at its ports, VOUT held at 1.2 V
.include $ROOT/spice/ldo_core.spice

* supply
vvin vin 0 {vdd}

* normal mode, loop opened at VOUT
vout vout 0 1.2
viq iq 0 0
viqb iqb vin 0
rgate gate 0 1meg

* ammeter between the two bias ports
xcore vin 0 vout gate icopy iq iqb ibias iref ldo_core
vbias iref ibias 0
vcopy icopy vin 0

.control
set num_threads=1
save i(vbias) i(vcopy)
op
let ibias = i(vbias) * 1e6
let icopy = -i(vcopy) * 1e6
echo "ibias_ua = $&ibias"
echo "icopy_ua = $&icopy"
.endc
.end
