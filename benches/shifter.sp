shifter: both level shifters driven by DVDD buffers, as test_ctrl drives them, and loaded by the test mux
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/xschem/test_mux.spice

vvin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}

* one mode-line pulse of 2 us from each buffer
vstim stim 0 pulse(0 {dvdd} 1u 1n 1n 2u 10u)
xbuf_iq iq_mode stim dvdd 0 sg13g2_buf_1
xbuf_ptat ptat_mode stim dvdd 0 sg13g2_buf_1
xshift_iq vin dvdd 0 iq_mode iq iqb level_shifter
xshift_ptat vin dvdd 0 ptat_mode ptat ptatb level_shifter

* the real load: the test mux, its pass gate and PTAT copy near their operating points, TEST held at 0.6 V
xmux vin 0 gate icopy test ptat ptatb iq iqb test_mux
vgate gate_source 0 {vdd - 0.7}
rgate gate_source gate 100k
cgate gate 0 10p
icopy icopy 0 1u
vtester test 0 0.6

.control
set num_threads=1
save v(vin) v(dvdd) v(iq_mode) v(ptat_mode) v(iq) v(iqb) v(ptat) v(ptatb)
tran 0.02n 5u
let vhalf = v(vin)[0] / 2
let dhalf = v(dvdd)[0] / 2
* delays from the shifter's input at DVDD/2 to each output at VIN/2, rising and falling edges
meas tran iq_up trig v(iq_mode) val=$&dhalf rise=1 targ v(iq) val=$&vhalf rise=1
meas tran iqb_down trig v(iq_mode) val=$&dhalf rise=1 targ v(iqb) val=$&vhalf fall=1
meas tran iq_down trig v(iq_mode) val=$&dhalf fall=1 targ v(iq) val=$&vhalf fall=1
meas tran iqb_up trig v(iq_mode) val=$&dhalf fall=1 targ v(iqb) val=$&vhalf rise=1
meas tran ptat_up trig v(ptat_mode) val=$&dhalf rise=1 targ v(ptat) val=$&vhalf rise=1
meas tran ptatb_down trig v(ptat_mode) val=$&dhalf rise=1 targ v(ptatb) val=$&vhalf fall=1
meas tran ptat_down trig v(ptat_mode) val=$&dhalf fall=1 targ v(ptat) val=$&vhalf fall=1
meas tran ptatb_up trig v(ptat_mode) val=$&dhalf fall=1 targ v(ptatb) val=$&vhalf rise=1
let delay_ns = 1e9 * max(max(max(iq_up, iqb_down), max(iq_down, iqb_up)), max(max(ptat_up, ptatb_down), max(ptat_down, ptatb_up)))
* swing: the largest distance of a settled output from its rail, with the input high (2.9 us) and low (4.9 us)
meas tran iq_hi find v(iq) at=2.9u
meas tran iqb_lo find v(iqb) at=2.9u
meas tran ptat_hi find v(ptat) at=2.9u
meas tran ptatb_lo find v(ptatb) at=2.9u
meas tran iq_lo find v(iq) at=4.9u
meas tran iqb_hi find v(iqb) at=4.9u
meas tran ptat_lo find v(ptat) at=4.9u
meas tran ptatb_hi find v(ptatb) at=4.9u
let vdd = v(vin)[0]
let lows = max(max(iqb_lo, ptatb_lo), max(iq_lo, ptat_lo))
let highs = min(min(iq_hi, ptat_hi), min(iqb_hi, ptatb_hi))
let swing_loss_mv = 1000 * max(lows, vdd - highs)
echo "delay_ns = $&delay_ns"
echo "swing_loss_mv = $&swing_loss_mv"
.endc
.end
