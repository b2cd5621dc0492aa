Macro pins
==========

The analog macro gavrefless_ldo is 1138.290 x 469.220 um (0.5341 mm2), with its origin at the lower
left corner. Every figure on this page is read from build/lef/gavrefless_ldo.lef, the abstract that
`make layout` writes from the drawn cell (layout/gavrefless_ldo.tcl), and `signoff run
signoff/gavrefless_ldo_top.toml` checks that abstract against the layout. Positions are the centres
of the LEF pin rectangles, in um from the lower left corner of the macro. Each pin has one
rectangle.

============ ========== ======== ============= ========= ========= ===================
Pin          Layer      Use      Edge          Centre x  Centre y  Size (um)
============ ========== ======== ============= ========= ========= ===================
vin          TopMetal1  power    right         1134.290  48.610    8.000 x 63.600
vout         TopMetal2  power    right         1128.290  48.610    20.000 x 63.600
vss          TopMetal1  ground   bottom, right 963.495   4.000     349.590 x 8.000
dvdd         Metal5     power    right         996.415   265.625   283.750 x 0.300
iq_mode      Metal5     signal   right         974.082   210.165   328.415 x 0.300
ptat_mode    Metal5     signal   right         974.082   169.045   328.415 x 0.300
test         Metal5     analog   right         979.840   138.650   316.900 x 0.300
ten          Metal5     signal   right         970.930   242.135   334.720 x 0.300
tck          Metal5     signal   right         970.930   251.315   334.720 x 0.300
tdi          Metal5     signal   right         970.930   260.495   334.720 x 0.300
limbias      Metal5     analog   right         967.795   135.400   340.990 x 0.300
============ ========== ======== ============= ========= ========= ===================

vin and vout lie one above the other at the right edge, on TopMetal1 and TopMetal2, over the same
63.6 um of height. The vout rectangle also covers the pass array's own TopMetal2 pin, so it reaches
20 um into the macro where vin reaches 8 um. vss runs along the bottom edge from the right corner
to x = 788.700, beside the core.

The LEF shape of each Metal5 pin is the whole 0.3 um wire from its block to the right edge, so its
centre lies inside the macro. Such a pin is reached at the right edge (x = 1138.290), at the centre
y given in the table.

limbias is a temporary pin. It takes the current limit's bias, a sink of 1 x I_PTAT, which the
testbenches supply until ldo_core provides it, and then it becomes an internal net. iq_mode and
ptat_mode are driven by test_ctrl, which lies outside this macro.
