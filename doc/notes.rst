Design notes
============

Failures met while the first cut was built, each with its cause and fix. Every figure is from the
schematic netlists at tt unless a corner is named. Figures of a single block come from the block
benches that were run by hand while it was designed, which are not kept in the project; figures of
the whole regulator name their bench or make target.

Two low-voltage stack devices cannot give 1.2 V flat
   With M_NA and M_BOOST both sg13_lv_nmos, each V_GS extrapolates to about 0.34 V at 0 K, so the
   sum that cancels the PTAT drop of R_FB is near 0.7 V, not 1.2 V. M_BOOST is an sg13_hv_nmos,
   whose V_GS extrapolates to about 0.79 V, and the flat point lands at 1.21 V.

No-load phase margin near 30 degrees
   With the second stage loaded only by its current sink, the error amplifier's DC gain was so high
   that its first pole and the no-load output pole crossed with about 31 degrees. R_G (548 kOhm of
   rhigh from VIN to the second-stage output) sets the gain, and the no-load margin is 59 degrees
   at tt in the loop bench, at a cost of about 5 mV of load regulation.

VOUT rose during the VIN ramp
   The second-stage sink ran as soon as the bias did and overpowered the weak gate pull-up, so VOUT
   reached 0.76 V before the bias was good. The second-stage clamp also closes while bgood is low.

Soft-start switches could not pass the mirror voltage
   PMOS series switches in the soft-start line could not pass about 0.7 V at ss_cold. The soft
   start is an 11 MOhm rhigh and 1.5 pF cap_cmim from the reference diode to M_P4's gate, reset to
   VIN by two PMOS pull-ups while bgood is low or iq is high.

Gate switch dead zone
   At ss_cold and VIN 1.62 V the first series gate switch (20/40 um) had 175 kOhm near 0.9 V.
   It is 200/400 um now, 17 kOhm at the worst point.

Three R_REF units gave 0.64 uA
   With the pair's body on VSS the multiplier gives I R_REF of about 1.07 U_T ln 8, not n U_T ln 8,
   so R_REF is 2 units and I_PTAT is 1.01 uA at tt. The degeneration of the multiplier uses w=3 um
   rhigh units, because w=1 um units gave 3.5% sigma of I_PTAT against 1.8% now.

VOUT 90 mV high with the real multiplier
   The error amplifier was first tuned against an ideal PTAT source of 0.84 uA, and six R_FB units
   put VOUT at 1.29 V at tt with a slope of +0.3 mV/K. The real multiplier gives 1.01 uA, so R_FB
   is five units, which sets VOUT to 1.221 V at tt and 96 ppm/C.

TEN reset from the PTAT mode moved VOUT by 8 mV
   When the TEST switch opened, the PTAT-copy sink fell into triode, and the charge of its large gate
   kicked the multiplier's gate line by 16 mV, so I_PTAT and VOUT dipped for about 40 us. test_mux now
   steers the copy into a PMOS diode outside the PTAT mode, so the sink stays saturated and its drain
   moves only by about 0.45 V. The shift is 3.6 mV in the test-mode bench. A cascode on the copy
   sink would remove most of the rest.

PSRR at 1 kHz is 27 dB against the stretch 45 dB
   At 1 kHz the PTAT current moves by about 3% per volt of VIN (the multiplier's gate line follows
   VIN by 5.5 mV/V), which moves the reference in the error amplifier, and M_P4's gate follows VIN
   only to 0.4%. Both enter VOUT ahead of the loop gain. Not fixed yet; a cascode on the multiplier
   pair cut the DC VIN sensitivity by a factor of three in a trial but broke the DC operating point
   at 9 of 27 corners, so it was not kept.

Slow recovery after a load step
   After the 5 to 50 mA step VOUT returns to within 2 mV only after about 70 us, because the R_Z C_C
   zero near 6 kHz leaves a slow pole-zero doublet. No row bounds the settling time. It is listed
   here so that the compensation is looked at again before the layout.

VOUT leaves the window where transistor and resistor corners cross
   ``make crossings`` runs dcreg with ss transistors and bcs rhigh and with ff transistors and wcs
   rhigh, at VIN 1.62 and 1.98 V and at -40 and 105 C. The first reaches 1.406 V (105 C, 1.98 V)
   and the second falls to 1.061 V (105 C, 1.98 V), both on the schematic. The rhigh corner alone
   moves VOUT by +32 mV at -40 C and +63 mV at 105 C (tt with bcs rhigh), more than the 20 mV that
   the plan gave the V_GS logarithms. The multiplier pair (W/L 17 at 1 uA) sits in moderate
   inversion, so I_PTAT R_REF grows with the current, and M_BOOST adds its own moderate-inversion
   slope. Not fixed yet. The pair and the stack devices need to go deeper into weak inversion, and
   the threshold spread of the two V_GS terms needs a budget of its own, before the core is drawn.

VOUT passes 1.32 V briefly when the load is released at ss_cold
   In the transient bench at ss_cold the 50 to 5 mA release lifts VOUT to 1.332 V for a few
   microseconds (vout_peak_v, full signoff run, schematic), inside the 50 us that the function rows
   leave out after each edge. The second-stage pull-up of the pass gate is fast, but the first stage
   slews C_C. No row bounds it. It goes with the compensation review above.

Inrush of about 210 mA when the bias becomes good
   In the transient deck at tt, run by hand with the pass gate and bgood saved (schematic), the
   gate pull-up and the second-stage clamp let go when bgood rises at 10.4 us, and the pass gate
   falls from 1.3 V to 62 mV within 0.3 us. I(VIN) stays near 210 mA for about 4 us and VOUT
   reaches 0.886 V before the loop takes over and follows the soft start. The soft start raises
   only the comparator reference. With the reference near zero the loop asks for a stack current
   near zero, which every VOUT below the two gate-source voltages satisfies, so the pass array is
   driven fully on until VOUT reaches them. No row bounds the inrush. Not fixed yet. A bound on the
   fall rate of the pass gate during start-up, or a limit on the pass current, would hold it down.

Core layout: generator traps
   ``make layout`` draws ldo_core with layout/ldo_core.tcl in one batch run of Magic. Four traps of
   the kit's Magic generators were met on the way to a clean DRC and LVS in signoff/ldo_core.toml.
   With gate vias (viagate 100) a transistor's Metal2 gate bar lies 0.15 um from its source and drain
   stripes (M2.b, 764 places), so gates are taken on Metal1 (viagate 0). A cap_cmim array joins its
   plates only within a column, so the script joins the bottom plates on Metal5 under the array and
   the top plates on TopMetal1 above it. The kit's rhigh and rppd take l per segment, so a resistor
   with b = 19 is 20 stripes of that l (R_SS 20 x 169 um, R_Z 20 x 96 um). EXTBlock and nSD must
   cover the resistor body (the SalBlock area) as well as the heads, or LVS finds no device.

Extracted core does not reach a DC operating point in the regulator
   With ldo_core listed by its layout in benches/blocks.toml (parasitics "c"), dcreg at tt fails its
   operating point: gmin and source stepping fail, the transient operating point ends with VOUT near
   0.16 V, and the sweep prints vout_min_v = -0.44 V at 27 C, 1.8 V. With .nodeset values taken from
   the schematic the same extracted deck settles at VOUT = 1.228663 V, equal to the schematic to six
   digits, so the extracted circuit is right and only its convergence fails. The extraction leaves
   the 84 resistor bodies as nodes with capacitance only, tied to ground through 1e15 Ohm. The KLU
   solver converged at 27 C but not at -40 C, 1.62 V, and neither did rshunt of 1e12 or 1e13 Ohm
   nor the deck without the body capacitances (hand runs of the dcreg deck, extracted). The
   regulator rows therefore still run on the schematic leaves with their wire loads. Not fixed yet.
