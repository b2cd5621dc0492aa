muxpath: test mux in the PTAT mode, the core's copy sunk at icopy and TEST held by the tester at 0.6 V
xdut vin 0 gate icopy test ptat ptatb iq iqb test_mux

vvin vin 0 {vdd}
* mode lines as the level shifters drive them in the PTAT mode
vptat ptat 0 {vdd}
vptatb ptatb 0 0
viq iq 0 0
viqb iqb 0 {vdd}
* the pass gate near its operating point, off the copy path
vgate gate 0 {vdd - 0.7}
* the PTAT copy at 0.5 uA, the lowest that the core gives at its corners (ss_cold)
icopy icopy 0 0.5u
vtester test 0 0.6

.control
set num_threads=1
save i(vtester) v(icopy)
op
let itest = -i(vtester)
* share of the copy that does not come from TEST: leakage of the off dump switch and of the junctions on icopy
let copy_error_pct = (itest / 0.5e-6 - 1) * 100
let path_kohm = (0.6 - v(icopy)) / itest / 1000
echo "copy_error_pct = $&copy_error_pct"
echo "path_kohm = $&path_kohm"
.endc
.end
