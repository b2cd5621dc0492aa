* gavrefless_ldo opened up, with an ammeter in the error-amplifier bias between the core's two bias ports
xcore vin 0 vout gate icopy iq iqb ibias iref ldo_core
vbias iref ibias 0
xpass vin gate vout pass_array
xmux vin 0 gate icopy test ptat ptatb iq iqb test_mux
xshift_iq vin dvdd 0 iq_mode iq iqb level_shifter
xshift_ptat vin dvdd 0 ptat_mode ptat ptatb level_shifter
