iqreading: VIN current at no load in normal operation, in the quiescent-current mode and in the PTAT mode
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc

* supply
vvin vsupply 0 {vdd}
rvin vsupply vin 0.1

* mode lines through DVDD buffers, both low until the control block sets them
viq iq_in 0 0
riq iq_in iq_a 1k
vptat ptat_in 0 0
rptat ptat_in ptat_a 1k
xbuf_iq iq_mode iq_a dvdd 0 sg13g2_buf_1
xbuf_ptat ptat_mode ptat_a dvdd 0 sg13g2_buf_1

xldo pvin pvout pvss dvdd iq_mode ptat_mode test ten tck tdi limbias gavrefless_ldo
.include $ROOT/benches/limbias.inc
.include $ROOT/benches/regulating_top.inc

* tester: TEST held at 0.6 V throughout, VOUT held at 1.20 V in the quiescent-current mode alone
vtester tester 0 0.6
rtester tester test 1k
vhold hold 0 1.2
rhold hold vout 1e12

* without a hint at VOUT the no-load operating point at ss_cold is not found, and the transient
* operating point that ngspice falls back on leaves the regulator off
.nodeset v(vout)=1.2 v(pvout)=1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vvin) i(vtester) v(dsupply) v(vout)

* normal operation at no load
op
let current = -i(vvin)
let copy = -i(vtester)
let level = v(dsupply)
set normal_vin = "$&current"
set normal_test = "$&copy"
let regulated = v(vout)
set normal_vout = "$&regulated"
set high = "$&level"
alter viq dc = $high
alter rhold = 0.5

* quiescent-current mode, VOUT from the tester
op
let current = -i(vvin)
let copy = -i(vtester)
set iq_vin = "$&current"
set iq_test = "$&copy"
let regulated = v(vout)
set iq_vout = "$&regulated"
alter viq dc = 0
alter vptat dc = $high
alter rhold = 1e12

* PTAT mode
op
let current = -i(vvin)
let copy = -i(vtester)
set ptat_vin = "$&current"
set ptat_test = "$&copy"
let regulated = v(vout)
set ptat_vout = "$&regulated"

* one row a mode: normal, quiescent current, PTAT
setplot new
let mode = vector(3)
let vin_current = vector(3)
let test_current = vector(3)
let vout = vector(3)
let vin_current[0] = $normal_vin
let vin_current[1] = $iq_vin
let vin_current[2] = $ptat_vin
let test_current[0] = $normal_test
let test_current[1] = $iq_test
let test_current[2] = $ptat_test
let vout[0] = $normal_vout
let vout[1] = $iq_vout
let vout[2] = $ptat_vout
wrdata iqreading.txt vin_current test_current vout
.endc
.end
