* gavrefless_ldo: analog top, driven by test_ctrl through iq_mode and ptat_mode
* limbias, the current limit's bias sink of 1 x I_PTAT, is a port until ldo_core provides it
.include ldo_core.spice

.subckt gavrefless_ldo vin vout vss dvdd iq_mode ptat_mode test ten tck tdi limbias
xcore vin vss vout gate icopy iq iqb iref iref ldo_core
xpass vin gate vout sense pass_array
xlimit vin vss vout gate sense limbias ilimit
xmux vin vss gate icopy test ptat ptatb iq iqb test_mux
xshift_iq vin dvdd vss iq_mode iq iqb level_shifter
xshift_ptat vin dvdd vss ptat_mode ptat ptatb level_shifter
xten ten dvdd vss pin_pulldown
xtck tck dvdd vss pin_pulldown
xtdi tdi dvdd vss pin_pulldown
.ends gavrefless_ldo
