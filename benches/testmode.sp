testmode: test_ctrl in the loop, quiescent-current and PTAT modes, TEN resets
.include $ROOT/spice/gavrefless_ldo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/testmode_stimulus.inc

* supply ramp
vvin vsupply 0 pwl(0 0 1u 0 11u {vdd})
rvin vsupply vin 0.1

* tester pins through their source impedance
rten ten_source ten 50
rtck tck_source tck 50
rtdi tdi_source tdi 50
cten ten 0 2p
ctck tck 0 2p
ctdi tdi 0 2p

* test_ctrl through d_cosim, with one threshold so that an edge clocks once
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

* tester holds TEST at 0.6 V throughout, and VOUT at 1.2 V around the quiescent-current mode
vtester tester 0 0.6
rtester tester test 1k
vhold hold_source 0 1.2
shold hold_source vout relay 0 relay_model
vrelay relay 0 pwl(0 0 495u 0 495.1u 1 570.5u 1 570.6u 0)
.model relay_model sw vt=0.5 vh=0.1 ron=0.5 roff=1g

* island load: 50 mA from 760 us on
vload vout nload 0
iload nload 0 pwl(0 0 760u 0 760.1u 50m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vvin) i(vtester) v(ten) v(tdo) v(iq_mode) v(ptat_mode)
tran 0.1u 960u 0 0.5u
wrdata testmode.txt v(vout) i(vvin) i(vtester) v(ten) v(tdo) v(iq_mode) v(ptat_mode)
.endc
.end
