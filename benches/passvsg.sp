passvsg: source-gate voltage that the drawn pass array needs for 50 mA, VIN at 1.62 V and the drain at 1.2 V
xdut vin gate drain sense pass_array

vvin vin 0 1.62
vsg vin gate 0
vdrain drain 0 1.2
* the current limit holds the slice's drain at VOUT
vsense sense 0 1.2

.control
set num_threads=1
save i(vdrain) v(gate)
dc vsg 0 1.62 2m
let id = i(vdrain)
let vsg = 1.62 - v(gate)
* first point at or above 50 mA, interpolated; no line is printed when the sweep never reaches it
let k = 1
while k < length(id)
  if id[k] >= 50m
    let vsg_50ma = vsg[k - 1] + (50m - id[k - 1]) * (vsg[k] - vsg[k - 1]) / (id[k] - id[k - 1])
    echo "vsg_50ma_v = $&vsg_50ma"
    break
  end
  let k = k + 1
end
let id_max_ma = id[length(id) - 1] * 1000
echo "id_max_ma = $&id_max_ma"
.endc
.end
