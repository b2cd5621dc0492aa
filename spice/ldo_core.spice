* ldo_core: the embedded-reference core, the part of gavrefless_ldo that is drawn
* ibias and iref are joined outside the core, so that a bench can read the error-amplifier bias at the ports
.subckt ldo_core vin vss vout gate icopy iq iqb ibias iref
xptat vin vss ibias icopy isrc bgood ptat_gen
xea vin vss vout gate iref isrc bgood iq iqb evr_ea
.ends ldo_core
