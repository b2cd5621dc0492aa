* gavrefless_ldo opened up, with an ammeter in the error-amplifier bias between the core's two bias ports
xcore pvin pvss pvout gate icopy iq iqb ibias iref ldo_core
vbias iref ibias 0
xpass pvin gate pvout sense pass_array
xlimit pvin pvss pvout gate sense limbias ilimit
xmux pvin pvss gate icopy test ptat ptatb iq iqb test_mux
xshift_iq pvin dvdd pvss iq_mode iq iqb level_shifter
xshift_ptat pvin dvdd pvss ptat_mode ptat ptatb level_shifter
.include limbias.inc
.include regulating_core.inc
