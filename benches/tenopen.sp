tenopen: application start-up with TEN, TCK and TDI left open, test_ctrl in the loop
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: VIN first, DVDD 20 us later, so the controller powers up with its pins already open
vvin vsupply 0 pwl(0 0 1u 0 11u {vdd})
rvin vsupply vin 0.1
vdvdd dsupply 0 pwl(0 0 20u 0 30u {dvdd})
rdvdd dsupply dvdd 10

* board, with a resistive 1 mA load that draws nothing before VOUT rises
ctest test 0 5p
lesl vout cesl 1n
resr cesl cesr 20m
cout cesr 0 1u
rload vout 0 1.2k

.include $ROOT/benches/package.inc

* open pins: pad capacitance, and the input gate's overlap to DVDD
cten ten 0 2p
ctck tck 0 2p
ctdi tdi 0 2p
cten_gate ten dvdd 2f
ctck_gate tck dvdd 2f
ctdi_gate tdi dvdd 2f

* test_ctrl through d_cosim
abridge_in [ten tck tdi] [ten_d tck_d tdi_d] pad_in
.model pad_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p
* 1 ns output delay, about a register and a buffer; at 300 ps the cosimulation fell a few fs
* behind ngspice after an output edge and stopped with a time reversal
actrl [ten_d tck_d tdi_d] [tdo_d iq_d ptat_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_ctrl.vvp"] delay=1n
abridge_out [tdo_d iq_d ptat_d] [tdo_r iq_r ptat_r] cell_out
.model cell_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=200p t_fall=200p
xbuf_tdo tdo tdo_r dvdd 0 sg13g2_buf_1
xbuf_iq iq_mode iq_r dvdd 0 sg13g2_buf_1
xbuf_ptat ptat_mode ptat_r dvdd 0 sg13g2_buf_1
ctdo tdo 0 50f

xldo pvin pvout pvss dvdd iq_mode ptat_mode test ten tck tdi limbias gavrefless_ldo
.include $ROOT/benches/limbias.inc

.control
set num_threads=1
save v(vout) v(ten) v(tck) v(tdi) v(iq_mode) v(ptat_mode) v(tdo)
tran 0.1u 300u 0 0.5u
meas tran ten_peak_v max v(ten) from=30u to=300u
meas tran tck_peak_v max v(tck) from=30u to=300u
meas tran tdi_peak_v max v(tdi) from=30u to=300u
meas tran iq_peak max v(iq_mode) from=30u to=300u
meas tran ptat_peak max v(ptat_mode) from=30u to=300u
meas tran tdo_peak max v(tdo) from=30u to=300u
meas tran vout_low_v min v(vout) from=250u to=300u
meas tran vout_high_v max v(vout) from=250u to=300u
* largest of the three mode lines and of the three open pins
let mode_peak = iq_peak
if ptat_peak > mode_peak
  let mode_peak = ptat_peak
end
if tdo_peak > mode_peak
  let mode_peak = tdo_peak
end
let pin_peak = ten_peak_v
if tck_peak_v > pin_peak
  let pin_peak = tck_peak_v
end
if tdi_peak_v > pin_peak
  let pin_peak = tdi_peak_v
end
echo "mode_peak_v = $&mode_peak"
echo "pin_peak_v = $&pin_peak"
.endc
.end
