* ldo_core: the embedded-reference core, the part of gavrefless_ldo that is drawn
.subckt ldo_core vin vss vout gate icopy iq iqb
xptat vin vss iref icopy isrc bgood ptat_gen
xea vin vss vout gate iref isrc bgood iq iqb evr_ea
.ends ldo_core
