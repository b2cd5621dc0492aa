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

Stack and multiplier moved into weak inversion
   The review of the first landing found VOUT at 1.221 V at tt and 1.29 V at ss_cold, and the
   crossings of transistor and rhigh corners at 1.406 and 1.061 V. The multiplier pair (W/L 17 at
   1 uA) and the stack devices ran in moderate inversion, so a change of the stack current moved
   each V_GS by more than n U_T ln of the change. Every device of the multiplier is now a
   200/4 um unit (W/L 50), and the stack holds an lv M_BOOST of 112/4 um on top of an hv M_NA of
   180/2 um, with M_N4 as four M_NA units. The gmid bench (one finger of each unit, drain at
   VIN/3) gives inversion coefficients at tt and 27 C of 0.088 (M1), 0.011 (the M2 bank), 0.090
   (M_BOOST) and 0.095 (M_NA) at 1 and 2 uA. At -40 C the same bench gives up to 0.17 at these
   currents, while the PTAT current there is only 0.50 to 0.85 uA. Scaled to that current, M1 and
   M_NA reach 0.12 with bcs rhigh at -40 C and stay at 0.1 or less elsewhere.

   With both stack devices in weak inversion the flat point of VOUT rose to about 1.26 V (the hv
   device at 1 um on top of the lv device), so VOUT could be either centred or flat, not both.
   Putting the hv device at the bottom and the lv device on top, with the cascode M_NC gated four
   R_FB units above fb, lowers the flat point and keeps the drain of M_NA near 0.4 V at 105 C
   (the lv device at the bottom fell to 0.05 V at ff and 105 C). M_NC is no longer a copy of
   M_BOOST, so its gate sits on the feedback chain to keep M_N4 saturated when hot. Seven R_FB
   units and K_P = 8 centre VOUT at tt, 27 C and 1.8 V between 1.1951 V (50 mA) and 1.2046 V
   (1 mA), with 76.8 ppm/C (dcreg and tempco, whole signoff run, schematic).

   The tempco bench swept -40 to 105 C in steps of 24.1666667 C, and rounding dropped the
   105 C point. It now steps 14.5 C and includes both ends.

VOUT budget of the window
   Each term is one change at a time from tt, 27 C, 1.8 V and 1 mA, on the schematic. The stack
   terms come from the stackvgs bench (the error amplifier alone, 2 uA forced into the stack), the
   others from dcreg run by hand from the signoff folder with one model section changed.

   ===============================================  ====================  =====================
   Term                                             stackvgs              dcreg (VOUT at 1 mA)
   ===============================================  ====================  =====================
   ss / ff thresholds of M_NA (hv)                  +43.7 / -46.0 mV      +47.9 / -50.6 mV
   ss / ff thresholds of M_BOOST (lv)               +39.3 / -37.8 mV      +33.7 / -32.1 mV
   rhigh bcs / wcs at 27 C                          +21.3 / -16.2 mV      +27.5 / -20.0 mV
   rhigh bcs / wcs at 105 C                         +26.9 / -20.4 mV
   temperature, -40 to 105 C (box, tempco)                                13.4 mV
   VIN, 1.62 to 1.98 V                                                    5.6 mV
   load, 1 to 50 mA                                                       9.5 mV
   mismatch, one sigma, 30 samples                                        8.3 to 9.5 mV
   ===============================================  ====================  =====================

   The hv column of dcreg changes every hv device, the multiplier and mirrors included. The rhigh
   term of dcreg is larger than that of the stack alone because I_PTAT R_REF still grows by about
   1% from wcs to bcs. At the three signoff corners VOUT spans 1.132 V (ff_hot, -40 C, 1.62 V) to
   1.275 V (ss_cold, -40 C, 1.98 V). Mismatch at 3 sigma (28 mV) is twice the plan's 15 mV, and
   the mismatch rows hold with 1.164 and 1.228 V.

Crossings of transistor and rhigh corners
   signoff/crossings.toml runs dcreg and biasstart at tt and ss with bcs rhigh and at tt and ff
   with wcs rhigh, at VIN 1.62 and 1.98 V and at -40 and 105 C, and CI runs it. Three attempts,
   each a whole run of that configuration on the schematic:

   #. hv M_BOOST 140/1 um on lv M_NA 72/2 um, M_NC four copies of M_BOOST, seven R_FB units,
      K_P = 8: highest 1.3283 V (ss, bcs, -40 C, 1.98 V), lowest 1.0516 V (ff, wcs, 105 C,
      1.98 V).
   #. hv M_NA 180/2 um at the bottom, lv M_BOOST 72/2 um on top, M_NC gated at rfb3: 1.3240 V
      (ss, bcs, -40 C, 1.98 V) and 1.0718 V (ff, wcs, 105 C, 1.62 V).
   #. lv M_BOOST lengthened to 112/4 um, whose threshold corners spread by 67 mV against 75 mV
      at 2 um: 1.3147 V (ss, bcs, 105 C, 1.98 V) and 1.0702 V (ff, wcs, 105 C, 1.62 V).

   A trial between these, with an hv M_BOOST of 60/0.5 um, made VOUT flat at tt (11 mV from
   -40 to 105 C in the tempco deck run by hand) but spread the threshold corners by 124 mV at
   that length, and gave 1.3386 and 1.0391 V at the crossings at 1.8 V and 1 mA. After the third
   attempt the high side holds and the low side misses by 9.8 mV. The threshold corners of the
   two devices (about 84 mV each way), the rhigh corner (about 47 mV from wcs to bcs at 105 C),
   the more negative slope of the ff stack at wcs rhigh (26 mV from -40 to 105 C) and VIN and
   load (15 mV) add up to more than the 240 mV window. The bias started in every case
   (biasstart at 1.62 V: 9.8 to 11.2 us, lowest DC PTAT current 0.747 uA). The one-time R_FB
   trim named in the specification would close the row.

Start-up chain and the DC operating point
   A DC operating point of dcreg was once reported at VOUT of 0.2 V through the transient
   fallback, and the diode chain was suspected of leaving the start node under the start device's
   threshold at 1.62 V and -40 C. A hand run of dcreg (ss, wcs rhigh, -40 C, 1.62 V, schematic)
   with the multiplier's gate line n1 held at VSS puts the start node at 1.531 V, well above the
   threshold of MST, and with the zero-current state given as a nodeset the operating point still
   converged to the running state. The cause of the reported fallback is therefore not confirmed.
   A trial with the two chain devices' gates on VSS lifted the node to 1.620 V but is no longer a
   diode chain, so the diode chain was kept. MSM is 8/2 um (was 4/4 um), so that it holds the
   start node low with more margin, and MDET is two M1 units, so that the bias-good flag trips
   near half the PTAT current.

   Every DC bench opens up the top level with a 0 V source between the core's iref and ibias ports
   and prints the PTAT current, and a project row asks for at least 0.3 uA at every corner. In the
   whole signoff run and the crossings run with the diode chain, every dcreg operating point
   converged by gmin stepping, none through the transient fallback, and the lowest PTAT current
   is 0.498 uA (ss_cold, -40 C, 1.62 V, schematic).

PSRR with a longer multiplier
   PSRR at 1 kHz is 24.1 dB at tt (whole signoff run, schematic), down from 27.4 dB on the first
   landing. Which of the changes above lost the 3 dB was not isolated. In the psrr deck run by hand, I_PTAT moves by 1.9% per volt
   of VIN at 10 Hz and by 4.5% per volt at 1 kHz, and VOUT by 15.6 and 62 mV/V. Through the
   sensitivity of VOUT to I_PTAT (about 0.56 V per unit change) the reference gives roughly 11 of
   the 15.6 mV/V at DC and up to 25 of the 62 mV/V at 1 kHz, and the rest comes through the loop. Multiplier units of 400/8 um (same W/L) cut the DC change of I_PTAT
   from 0.69% to 0.30% over 1.62 to 1.98 V, but PSRR at 1 kHz fell to 20.8 dB (stack of the second
   attempt above, tt, hand run), so the 4 um units were kept. A line-independent bias alone would
   give about 28 dB at 1 kHz, so the 45 dB row also needs more loop gain at 1 kHz.

Start-up inrush fixed with a gate hold and a rate limit
   Two causes were found in the start-up deck at 50 mA (schematic). Before bgood the 0.5/2 um
   pull-up and the 2 um drive clamp held the pass gate about 0.4 V below VIN at tt, because the
   second-stage sink already ran from a bias node that overshoots during start-up (isrc 0.86 V at
   bgood against 0.72 V settled). After bgood nothing in the loop could hold the pass array off
   while VOUT was below the two gate-source voltages, whatever the soft start did. M_PU is now
   20/0.45 um and M_CL2 10/0.45 um, and they keep the gate within 20 mV of VIN until bgood.

   After bgood a rate limit holds the rise of VOUT. C_RL (25 pF) couples VOUT into the source of
   the common-gate M_RLG, which idles at an eighth of the reference unit. M_RLS sinks more than
   that, so at rest the diode M_RLD carries nothing and no DC current reaches the comparator node.
   A rising VOUT drives its current through M_RLG into M_RLD, and M_RLM (20 units) pulls the
   comparator node down, which turns the pass array back. M_RLP charges C_RL to VIN while bgood is
   low, so M_RLG conducts from the first rise of VOUT. Without that charge VOUT first had to rise
   by a threshold before the limit acted, and the peak stayed at 219 mA at tt.

   A first version instead let VOUT follow a capacitor ramp through a PMOS pair. It met the
   inrush row, but its brake pulled the comparator node down in every DC solution in which the
   ramp was low, and the operating point of dcreg failed to converge at up to ten of its runs
   (ff_hot at 105 C, and mismatch samples at tt, -40 C and 1.98 V). ngspice then took the state
   after a 10 us transient as the operating point, with VOUT at -0.39 to 0.28 V. It was replaced.

   The whole sign-off run (schematic) gives these figures.

   ==========================  =========  =========  =========
   Figure                      tt         ss_cold    ff_hot
   ==========================  =========  =========  =========
   peak I(VIN) at 1 and 50 mA  29, 56 mA  13, 55 mA  54, 62 mA
   VOUT at 1.08 V at 50 mA     78 us      120 us     55 us
   ==========================  =========  =========  =========

   Before the fix the peak was 213, 139 and 254 mA at 50 mA. Run by hand from the startup bench
   at 50 mA (schematic), a 1 ms VIN ramp gives 55 and 48 mA at ss_cold and ff_hot, with VOUT
   peaking at 1.296 V at ss_cold while VIN is still rising, and a VIN step of 10 ns gives 55 and
   63 mA.

Load release and recovery
   The 50 to 5 mA release lifted VOUT by about 47 mV at ss_cold, and VOUT came back within 2 mV
   of its final value only after 65 to 76 us, because of the R_Z C_C doublet. C_C is now 25 pF,
   which moves the zero to about 13 kHz. The transient and loop benches of the whole sign-off run
   (schematic) give these figures.

   ===================  ======  =======  ======
   Figure               tt      ss_cold  ff_hot
   ===================  ======  =======  ======
   release peak (V)     1.249   1.327    1.183
   settling (us)        35.6    45.2     27.1
   PM at 1 mA (deg)     58.4    56.5     59.9
   PM at 50 mA (deg)    58.8    63.6     55.8
   ===================  ======  =======  ======

   The release peak at ss_cold is not met (1.32 V). About 60 mV of it is the overshoot and the
   rest is VOUT itself, 1.267 V at 5 mA at ss_cold. The rate limit hardly lowers it. In hand runs
   of the transient bench at ss_cold, 60 instead of 20 units of M_RLM gave 1.327 V (and 134 mA at
   start-up), and a weaker M_RLS (1/8 um) gave 1.320 V but let M_RLD idle with current, which
   offsets the comparator. With the present stack, R_Z of 650 kOhm gave 1.319 V at ss_cold but
   left 47.8 degrees at 50 mA at ff_hot and a settling time of 59 us (hand runs of the transient
   and loop benches), so it was not kept. In hand runs of the transient and
   loop benches before the stack was moved into weak inversion, twice R_Z cut the overshoot to
   35 mV but left 38 degrees at 50 mA and tt, and C_C of 12.5 pF settled in 19 us but left
   47.6 degrees at 1 mA and ss_cold. A derivative path (5 pF from VOUT into a diode biased at
   0.13 uA, mirrored into the second-stage output) gave 1.333 V against 1.341 V for 1.1 uA more
   quiescent current and was not kept. A 10 ns release edge gives the same peaks as 100 ns
   (1.327 V at ss_cold, 1.183 V at ff_hot, run by hand from the transient bench).

   The load step of the transient bench now comes at 300 us and the release at 400 us, since
   VOUT at ss_cold was still rising at 150 us.

Loop at the crossings of transistor and passive corners
   signoff/crossings.toml runs the loop bench at ss_lowres (ss transistors with bcs rhigh and rppd,
   VIN 1.62 V, -40 C) and at ff_highres (ff transistors with wcs rhigh and rppd, VIN 1.98 V, 105 C),
   with rows at 1 and 50 mA. On the extracted core the margins are 70.7 and 70.6 degrees at
   ss_lowres and 74.1 and 53.9 degrees at ff_highres (CI run of 55a29ee).

Core layout: generator traps
   ``make layout`` draws ldo_core with layout/ldo_core.tcl in one batch run of Magic. Four traps of
   the kit's Magic generators were met on the way to a clean DRC and LVS in signoff/ldo_core.toml.
   With gate vias (viagate 100) a transistor's Metal2 gate bar lies 0.15 um from its source and drain
   stripes (M2.b, 764 places), so gates are taken on Metal1 (viagate 0). A cap_cmim array joins its
   plates only within a column, so the script joins the bottom plates on Metal5 under the array and
   the top plates on TopMetal1 above it. The kit's rhigh and rppd take l per segment, so a resistor
   with b = 19 is 20 stripes of that l (R_SS 20 x 169 um, R_Z 20 x 96 um). EXTBlock and nSD must
   cover the resistor body (the SalBlock area) as well as the heads, or LVS finds no device.

Core layout: narrow fingers
   The script joins the drains and the sources of a multi-finger transistor with two Metal3 bars
   across the contact columns, 0.5 um inside their ends. With 1 um fingers (M_RLM, 20/1 um in 20
   fingers) the two bars overlapped and LVS found cmp shorted to VSS, and bars moved to the column
   ends met the gate pad of the via stack instead. Where a contact column is shorter than 1.2 um the
   drain bar now lies above the gate pad, reached by Metal2 risers from the drain columns.

Core layout: shielded reference nets
   With the cascoded multiplier, K_P of 5 and 48 units and the adaptive zero drawn, three faults
   were met. The multiplier's centroid offset rose to 1.005 um against the 1 um row, because the
   channels above and below the middle row of the array now differ by 2.6 um. The script now pads
   the shorter step so that the three rows sit at one pitch, and the offset is 0. The first
   extraction with the shielded nets in the middle of their channels gave 344 fF from iref to ssl,
   across R_SS, and 123 fF from p to q: the two nets lay on neighbouring tracks, 0.25 um apart, in
   three channels and on neighbouring spines. A vin track between every two shielded nets and a vin
   screen between their Metal3 spines cut these to 1.8 and 2.5 fF. The Metal4 plate under C_SS
   (35 um wide) failed Slt.c.M4, so it is cut into strips, and a Via2 0.05 um from the edge of the
   Metal2 plate under the spines failed V2.c1, so the plate now spans every vin track of the
   covered channels.

Extracted core does not reach a DC operating point in the regulator
   With ldo_core listed by its layout, dcreg at tt, 27 C and 1.8 V failed its operating point: gmin
   and source stepping failed, and the transient operating point ended far from the solution. Seeded
   with the schematic's node voltages the extracted deck settled at the schematic's VOUT to six
   digits, so the circuit was right and only the path to it failed. Tried without effect: KLU,
   rshunt, pivtol of 1e-20, 200 gmin and source steps, itl1 of 1000, gmin of 1e-10 and 1e-15,
   nodesets on the ports, and the removal of the capacitance-only resistor-body nodes. Hand runs of
   the operating point at tt then narrowed it down: without any extracted capacitance it still
   failed, without the junction areas too, and without the shorted dummies too; with the
   fingers of each transistor merged into one instance (Magic writes each of some 800 fingers as
   its own instance) it converged at once by gmin stepping, to the same VOUT (1.204588 V) and PTAT
   current (0.9423 uA) as the schematic. Merging the NMOS fingers of either ptat_gen or evr_ea
   alone was not enough.

   Fix: ``make pex`` runs Magic's extraction through signoff (layout/extract.toml), and
   layout/merge_fingers.py merges the fingers that share model, nets, finger W and L into one
   instance with ng fingers, adding W and the junction areas and perimeters. The cell's extracted
   key in benches/drawn_core.toml names that netlist, which signoff matches against the schematic.
   The kit scales each transistor's mismatch with its whole area, so a merged device draws the
   spread of its fingers' mean. Every row of the regulator now runs on the extracted core.

Extracted core oscillated at ff_hot
   With the DC operating point found, the loop bench on the extracted core showed a loop gain whose
   phase rose from 100 Hz on and crossed unity near 80 kHz at 1 mA and tt (20 kHz on the schematic),
   and the transient bench at ff_hot oscillated at some 200 kHz with 17 mV at 5 mA and 120 mV at
   50 mA. The loop with the extracted capacitance to vss and vin only matched the schematic;
   bisecting the 1140 coupling capacitors by hand runs of the loop at tt, 1 mA, found one: 106 fF
   between the pass gate and ssl, the soft-start line of the comparator's reference mirror (R_SS of
   some 9 MOhm, C_SS 1.5 pF), whose Metal5 tracks lay side by side across a channel. The gate's
   swing reached M_P4's gate through it and closed a second loop around the second stage. Other
   neighbours of the same kind were drv beside nb (104 fF), drv beside iref (93 fF) and VOUT beside
   cmp (75 fF).

   Fix: layout/ldo_core.tcl sorts each channel's tracks into quiet nets, nets that hold still in
   operation, vss, and the nets that swing with the loop (gate, drv, zc, sense, rate, vout), with a
   vss track the length of the channel between the quiet and the swinging ones, and orders the
   Metal4 spines the same way. The largest coupling from a swinging net to a quiet one fell to
   5 fF (gate to n1), leaving cmp to zc (71 fF, beside the 25 pF of C_C). Hand runs of the loop on
   the new extraction: 61.1 and 50.9 degrees at 1 and 50 mA at tt, 58.9 and 55.6 at ss_cold, 62.6
   and 48.8 at ff_hot; the ff_hot transient settles.

Extracted core without a DC operating point at ff and -40 C
   In the whole signoff run on the extracted core, dcreg at ff_hot, -40 C and VIN 1.62 V finds no
   operating point (gmin, source stepping and the transient operating point fail) and at 1.8 V
   converges only through the transient fallback, at a VOUT of -1.13 V that is no solution; tempco
   at ff_hot also needs the fallback, though its row holds. ngspice's singular-matrix warnings name
   inner nodes of the R_Z (rppd) and R_RLD (rhigh) strings, which the extraction writes as 20
   stripe instances each, where the schematic has one instance with b = 19. R_Z carries no DC
   current, so its string hangs from drv with only C_C at its far end. In a hand run of that deck,
   every string of equal stripes joined into one instance with b + 1 stripes (inner capacitance
   moved to the ends) converged at once, at VOUT of 1.1321 to 1.1407 V, while joining R_Z alone did
   not. That netlist was not kept: signoff's size match reads a joined string 2 w + 0.18 um longer
   for each bend, and the kit's model adds only 2 / kappa * weff + ps, so no stripe length satisfies
   both (shortening to pass the match leaves R_FB 3.4% and R_REF 2.4% low in the model).

   ``make montecarlo`` on the extracted core met the same failure in 2 of its 600 runs (tt, VIN
   1.62 V: sample 139 at 27 C and sample 49 at 105 C), so it wrote no record; at -40 C its 200
   samples lay within 1.169 to 1.2274 V with a sigma of 10.4 mV.

   Drawing the strings as the kit's bent resistors was tried next and dropped: Magic's rhigh
   generator with ``snake 1`` (w 0.5, l 37, 20 fingers) draws a body that its own extraction
   writes as one device with both ends on the same net (l = 1.5 mm, w = 1.73 um). The singular
   matrix is already there at the first Newton step, with all nodes at zero, before any stepping;
   no net of the extracted core is joined by capacitors alone (checked on the netlist), so the
   matrix is ill-conditioned rather than structurally singular. The transient fallback ends after
   its default 10 us, long before the regulator starts (some 150 us), which is how it gave -1.13 V
   at 1.8 V; the second point of that sweep already finds the right solution (1.1432 V).

   Fix: the benches that simulate the drawn core set ``rshunt=1e15`` (benches/drawn_core.toml), a
   1e15 Ohm conductance from every node to ground, 1 fA at 1 V. Dynamic gmin stepping then
   converges at every point. In hand runs of the failing deck, a ``.nodeset`` of VOUT alone gave
   the same solution to five digits (1.13232 to 1.14098 V, PTAT current 0.844 uA at 1.62 V), so the
   shunt moves no figure. dcreg over all 27 points converges (1.1323 to 1.2752 V, bias 0.498 to
   1.933 uA; ``signoff sim`` of dcreg on this revision), and ``make montecarlo`` ran all 600 of its
   runs, with every die inside 1.08 to 1.32 V (doc/montecarlo.rst).

test_ctrl unknown with TEN low from time zero
   In Icarus, a TEN that is low from the start of a simulation and never falls leaves every
   register of test_ctrl unknown until the first TCK edge, because the RTL resets on the falling
   edge of TEN. The sg13g2_dfrbpq_1 cells of the routed netlist reset on the level of RESET_B, so
   the layout is not affected. The testbenches start TEN unknown and then drive it low or release
   it to the pull-down, as the pin comes up with DVDD, and the reset test counts unknown outputs
   from then on.

Time reversal in the test-mode cosimulation
   With pull-downs added on TCK and TDI, the testmode bench at tt stopped with "time reversal in
   Icarus Shim VPI" at 508, 510, 738 and 740 us, a few ns after the TCK edges that change TDO and
   the mode lines: ngspice's time had fallen some 3 fs behind the cosimulation's after an output
   edge. The same deck without the two pull-downs ran clean, as did the deck with the pull-downs
   and an output delay of 1 ns in place of 300 ps (both with the same figures: -2.05%, 1.200 V,
   3.019 mV, no mode error; hand runs of the CI deck). Fix: the d_cosim output delay of testmode
   and tenopen is 1 ns, about one register and one buffer of the kit's cells.

Leaf layouts: generator traps
   Drawing test_mux, level_shifter and pin_pulldown (layout/procs.tcl) met four more traps of the
   kit's Magic generators on the way to a clean DRC and LVS in their own configurations. On gates
   of 0.4 um the via pad of the gate came 0.19 um from the drain column's Metal2 (0.21 um needed),
   so the gate and body stacks are raised by 0.21 um. On fingers under 0.35 um (the 0.15 um
   pull-down, the 0.3 um shifter devices) the generator's gate bar and full-length gate contact
   came within 0.12 um of the drain and source pads, so such fingers are drawn with
   ``conn_gates 0 polycov 50``. Dropping the spare bottom gate contact of M13 (w 0.3, l 1) with
   ``botc 0`` alone pulled the guard ring in and broke the pSD enclosure, so ``botc 0`` goes with
   ``set_y_to_guard 0.6``. The drain and source columns of the two 0.13 um lv devices sit 0.255 um
   from the gate contact, so their gate pad rises above the contact and their drain and source
   pads sit below the columns' middle.

Model fit lost the package include
   Once board.inc included benches/package.inc through $ROOT, the modelcheck bench stopped with
   "Cannot read environmental variable ROOT", because meas/modelcheck.py runs its own decks in
   ngspice and signoff sets ROOT only for the decks that it runs. meas/modelcheck.py now sets ROOT
   for its ngspice runs (2.45 mV at tt on the extracted core, ``signoff sim`` of modelcheck).

Pass array layout
   Three traps were met while drawing pass_array (layout/pass_array.tcl). With the lower gate bar
   of a row removed, pSD no longer enclosed the gates by 0.4 um (502 errors of pSD.i and pSD.i1),
   because the generator extends pSD only around a gate bar, so both bars are kept. Magic spreads
   the cuts of a via over the whole via area, so Metal2 that ended with the via area left almost
   no end margin on the ring ties (M2.c1, V2.c1), and the Metal1 and Metal2 pads now reach 0.05 um
   past it. A Metal2 gate line cannot cross the drain and source columns, which end 0.17 um below
   the gate bar, so the top side of each ring is drawn without contacts and the gate leaves on
   Metal1 over it.

Top cell: generator names and batch Magic
   The kit's generator names each generated cell by a short hash, and blocks drawn in separate
   runs hold different devices under one name (sg13_hv_pmos_PWA6UQ is one device in test_mux and
   another in level_shifter). Read read-only into the top cell, the last block's device replaced
   the other's and LVS failed on test_mux. layout/gavrefless_ldo.tcl reads the blocks with
   ``gds unique yes`` and without read-only, and layout/resistor_layers.py then runs on the top's
   GDS as on the core's. ``findlabel`` needs a window and fails in batch Magic, so ports and
   bounding boxes are read from a scratch .mag of each block. ``property FIXED_BBOX`` takes
   microns in this Magic and, set before ``gds write``, drew a boundary shape over the whole
   macro, so it is set after the GDS is written and used only for the abstract.

Reference current moved with VIN
   The eight-unit M2 side of the multiplier drained into q, the PMOS diode node, which follows
   VIN, so the PTAT current moved 4.5 %/V of VIN at 1 kHz (vinref bench, schematic, tt; 20.4 mV/V
   of VOUT with the soft-start RC removed). NMOS cascodes on M2 and on the three copies, biased
   from a diode fed by one more PMOS branch, bring it to 1.27 %/V and 6.8 mV/V. Longer cascodes
   made it worse (1.36 %/V at 2 um), since what is left is capacitive current from the VIN-side
   nodes, which the multiplier's own loop amplifies about 3.5 times (a 1 nA test current at n1 or
   q moves I_PTAT by 3.46 nA).

Loop probe at the pass gate saw a path that is not there
   With the pass-current sense device of the adaptive zero on drv, Tian's probe at the pass gate
   gave a loop gain of -180 degrees at 1 mHz. The sense device sits on the core's side of the
   probe, and its current through the supply impedance reached VOUT through the pass array, a
   path that joins the two sides of the probe and does not exist with the gate closed. The loop
   bench now breaks the loop at the core's VOUT input, where every path of the amplifier passes,
   and starts at 1 mHz, since the DC gain of 75 to 97 dB puts the first pole below 1 Hz. Both
   probes give the same margins for an amplifier without the sense device (4.7, 27.7, 61.4 and
   76.1 degrees at 0, 0.1, 1 and 50 mA at tt).

A fixed zero cannot serve 0 and 50 mA
   With the comparator's diode load removed, two integrators cross near 1 kHz at no load
   (4.7 degrees at tt). R_Z from 0.5 to 4.2 MOhm moved the margin at 0 mA from 4.7 to 37 degrees
   and at 50 mA from 75 to -71 degrees (loop bench, schematic, tt). A zero that keeps 45 degrees
   needs about 8 MOhm at no load, 1 to 2 MOhm at 0.1 mA and at most 0.6 MOhm at 50 mA. An NMOS
   switch with its gate on VIN never turned on (its source near 1 V sees 0.6 V of body bias), and
   a PMOS switch with its body on VIN was cut off at 50 mA, where the pass gate is at 0.65 V. The
   zero is now three resistors, two of them shorted by transmission gates that a pass-current
   sense closes at about 0.2 and 2 mA.

Start-up of the high-gain amplifier
   Once the comparator node is high-impedance, start-up current is no longer set by the
   soft-start ramp alone. At the first rise the stack targets its own V_GS, about 0.6 V, even at a
   tiny reference current, and cmp charges to the rail. A switch-driven ramp of the mirror gate
   drew 211 mA at ff_hot, a cascode on M_P4 whose gate ramps drew 128 to 180 mA, and the RC soft
   start with one third of R_SS 154 mA (startup bench, schematic). The full RC holds the inrush to
   94 mA, but its time constant spreads 2.3 times with rhigh, so at ss_cold VOUT settles only
   after 352 to 360 us. A 0.2 uA diode load left on cmp, cut from 1.5 uA, slows the first rise
   and re-centres VOUT by 10 mV.

Amplifier settling on the wide mirror
   K_P of 48/5 units, which replaces the diode load's share of the stack current, put 3.8 pF of
   gate on the soft-start node, so its time constant reached 84 us at ss_cold and VOUT took 188 us
   to reach 1.08 V. Faster timers for the soft-start bypass (40, 20 and 14 um of M_TK) did not
   move the ss_cold settling below 352 us, because the tail is the RC's and not the switch's.

Operating points of the loop bench
   At ss_cold and no load, and at ff_hot and 50 mA, the loop bench found VOUT near 0 V and
   -8.6 V: gmin and source stepping failed, the transient operating point followed, and the ideal
   current sink pulled VOUT below ground before the bias started. The sinks now let go below 1 V.
   ngspice sets the circuit up again for every analysis, so each AC analysis seeks its operating
   point from scratch and a DC sweep before it does not carry over. With the regulating state of tt
   as nodesets and a fallback of 400 us with a 50 us supply ramp, the AC analyses at ss_cold and
   ff_hot gave no loop gain that could be measured. The bench now gives no nodesets, and its
   fallback is a 1 ms transient without a ramp, in which the regulator starts and settles at every
   corner.

Strings compared as numbers
   In an ngspice control loop, ``if $load eq 0p1ma`` is true for 0ma as well, because both words
   parse as the number 0, so the 0.1 mA branch overwrote the no-load run, and ``eq r1k2`` reads
   r1k2 as a vector name. The loop bench compares load names with ``strcmp``. A vector made after
   one ``op`` cannot be read after the next, so iqreading keeps each value in a control variable.

Start-up run of 1 ms
   Run to 1 ms, the startup bench took 17 to 24 minutes at 50 mA, since after settling ngspice needs
   about 40 iterations per time point and cuts its step to 15.6 ns again and again; a larger itl4
   did not help. The run is 600 us, which the settling row needs at every corner.

Crossings with the higher-gain amplifier
   With the diode load cut to 0.2 uA and K_P at 48/5, VOUT over the crossings of transistor and
   rhigh corners spans 1.0807 to 1.3176 V on the schematic core; the lowest point, ff with wcs rhigh
   at 105 C and VIN 1.62 V, is 1.0807 V on the extracted core too (signoff run of
   signoff/crossings.toml in the CI run of the redrawn core, SIGNOFF PASS). The margin is under 1 mV
   at the low edge, so mismatch and the release peak at ss_cold (1.3263 V, schematic) leave no room
   to move the centre either way.

Bias start found off by a DC sweep
   With the NMOS cascodes of the multiplier, the biasstart bench's DC sweep of VIN found the
   zero-current solution at ss_cold (I_PTAT of -1.3e-5 uA), although the transient of the same bench
   started the bias in 12 us (schematic). At ss and -40 C the start-up chain is off at 1.62 V and
   only its kick capacitor starts the bias, so a DC solver may settle on either state. The bench now
   reads the change over VIN from the running bias after its start (1.62 and 1.98 V, 0.12 % at
   ss_cold on the schematic).

Operating points that ngspice could not find
   With the redrawn amplifier, one dcreg mismatch sample at tt found VOUT at -1.64 V, and limitloop
   at ss_cold found no operating point at all: gmin and source stepping failed and the transient
   operating point ramped the sources too fast for the regulator to start, while the ideal sink
   pulled VOUT below ground. A sink that lets go below 1 V or a nodeset on VOUT left 16 of 120
   dcreg samples without a solution. A slower ramp of the transient operating point (``optran``,
   300 us for dcreg, 100 us for limitloop, where 300 us failed its own time step) gave all 120
   dcreg samples. dcreg now has the slower fallback and a sink that lets go below 1 V together, and
   limitloop a 1 ms fallback, with which it measures ss_cold (see the note on the phase margin at
   1 mA in the cold).

Tester's reading after the amplifier change
   With the diode load cut and K_P at 48/5, the reading I(VIN) + 2.39 I_TEST erred by -9.1, -4.9
   and -15.1 % at tt, ss_cold and ff_hot (iqreading, schematic), since the mode now turns off more
   than the stack current. The factor is refitted to 6.3, which gives +1.0, +5.4 and -5.2 %.

Resistor strings joined across other units
   With eight R_FB units, the layout script joined a resistor end on Metal2 to the last end of the
   same net at the same height with other units in between, which shorted two R_FB units to rref,
   and LVS saw more resistors than the schematic. Ends are now joined only between neighbours, and
   the others go to the routing tracks, so the fbunits edit gives an LVS-clean core.

Top cell's regulating point from one DC step
   topdc jumped from 1 to 50 mA in one DC step, which found no operating point on the whole
   extracted macro (VOUT at -2.15 V at tt). The load now rises in 1 mA steps, as in dcreg.

Inrush of the drawn core
   On the redrawn core the startup bench draws 188.7 mA at tt and 50 mA (121.4 mA at 1 mA) against
   65.5 mA on the schematic (startup, extracted core, tt). The cause is not found; the cmp track
   along the 437 um K_P row and the rate-limit devices two rows from C_RL are the first to check.
   It is listed.

Short release and TEN exit with the high-gain amplifier
   After a short, or when TEN falls, the comparator node comes back from its rail through C_C alone,
   since the diode load no longer holds it. VOUT overshoots to 1.4449 V at ss_cold after a released
   short (short, schematic), where the first release reached 1.2688 V, and moves 12.5 mV at tt when
   TEN falls (testmode, schematic). Both are listed.

Model check lost the current limit
   Once the top level held xlimit, the modelcheck bench stopped with "unknown subckt ... ilimit",
   because its configuration listed the cells of its netlist without ilimit. With ilimit listed,
   the model agrees with the extracted regulator within 2.07 mV at tt (signoff sim of modelcheck).

CI time on the extracted core
   The whole CI run did not end within its 120 minutes: crossings took 1,632 s, and the regulator's
   configuration was still running 90 minutes later. Every bench on the extracted core spent its
   time in ngspice's Sparse solver: the 2,102 equations filled in 45,465 entries (16,690 before),
   so that one factorisation took 16 ms, and an operating point 40 s (dcreg at tt, -40 C, 1.62 V,
   one sample: 3,553 iterations, 58.9 of its 66 s factoring). The fill comes from the wiring
   capacitors on the vss port, which the package makes a node of its own, and from some 2,000
   coupling capacitors below 1 fF between unrelated nets; without any capacitor the fill is 4,553.
   Where a DC point did not converge, the transient fallback of 300 us took up to 1,415 s
   (crossings, tt_highres). make pex now lumps the wiring capacitance (layout/merge_fingers.py):
   capacitors to vss end on ground, couplings below 1 fF to nets other than vin become a capacitor
   to ground on each net, and each net keeps its total. The fill drops to 5,779 and the same dcreg
   deck runs in 3.2 s. At tt the figures move little (signoff sim, extracted core, before and
   after): PSRR at 1 kHz 38.9 to 38.8 dB, vinref 9.86 to 9.98 mV/V, transient undershoot 47.9 to
   48.3 mV, and dcreg at -40 C and 1.62 V is unchanged to 0.1 mV (1.2020 to 1.2057 V). KLU was
   tried and left: it found the operating point only through the transient fallback (62,228
   iterations) and moved VOUT at 50 mA by 1.1 mV. The whole CI run then took 2,724 s (f0af35c)
   and 3,056 s (30403a6, with a Monte Carlo run on four of the eight cores beside it). Of the
   first, crossings took 125 s, the regulator's rows 825 s and its planted faults 463 s, the top
   cell's LVS 184 s and its rows 434 s, and ldo_core's LVS 153 s, its rows 417 s and its faults
   91 s. The build before them and the leaves take the rest. The CI run of 55a29ee took 3,460 s,
   with crossings at 954 s, since the loop bench at ss_lowres and ff_highres takes most of that
   time in its 1 ms transient fallbacks.

Operating points from the transient fallback
   With the wiring capacitance lumped, the loop bench at every corner, dcreg at ss_cold (one DC
   point, 56.5 mV of load regulation), the model check at ss_cold (2,727 mV), iqreading and the
   short bench at ss_cold (VOUT at -0.64 V before the short) reported an operating point with VOUT
   near 0 V (CI run of 30403a6). Gmin and source stepping had failed there, and each state was the
   end of ngspice's transient fallback, not a DC solution of the circuit: it leaves a voltage across
   R_Z, whose far node zc meets only C_C, so current still flows into a capacitor. By the schematic,
   with no stack current M_PD carries nothing, M_P5 is off and M_SK pulls drv and the pass gate
   low, so the pass device is turned on, not held off. Whether gmin stepping succeeds depends on
   the solver's pivot order, which the lumped capacitors change. The regulating point is the DC
   solution of the same deck: with nodesets on ssl, nb and fb the loop bench at tt converges at
   once, in 4.3 s, to the full extraction's figures to ten digits (VOUT 1.2015863 V, gate
   0.6462 V).

   The DC benches give ssl, nb and fb of the regulating state at tt as nodesets
   (benches/regulating_core.inc and benches/regulating_top.inc), which mends dcreg and the model
   check at ss_cold; the loop bench gives none (see Operating points of the loop bench). The short
   bench ramps VIN as the transient bench does and turns its sink on at 400 us, so that the
   start-up brings VOUT up; it then measured at ss_cold a short current of 90.6 mA, a recovery of
   148.5 us and a release peak of 1.4409 V (signoff sim of short, extracted core, 30403a6). In
   normal operation at ss_cold the operating point that iqreading reaches still comes from the
   transient fallback, so the bench gives no figure there, and the row is listed. The nodesets are
   fragile as well: ssl at 1.0 V in place of 1.05 V sent dcreg at ss_cold into the transient
   fallback at most of its DC points.

Planted faults that the layout did not follow
   Of the regulator's planted faults, sense_mirror_short narrowed M_N4 from 72 to 54 fingers in
   the schematic and in the script, but the redrawn mirror places each unit on fixed tracks, so the
   faulty layout no longer matched the faulty schematic and the fault's own build failed at LVS
   (CI run of this revision). The fault now puts the gate of one of the four units on vss, in both
   views, which keeps the drawing. limit_pair_reversed was built without make pex, so the benches
   saw the unchanged extraction of ilimit; its build now extracts as well. Built so, the reversed
   pair holds the load below 50 mA, and meas.limit stopped with "the sweep does not reach the
   reference current", an error that catches nothing. meas.limit now reads a limit that acts below
   the reference current as well: the threshold is the load current at which VOUT first falls
   50 mV below its first regulated value, or the largest load current where VOUT never regulates.
   Points at the head of the sweep that sit out of regulation, where ngspice's transient fallback
   left them, are skipped.
   The faulty pair then gives 31.1 to 51.8 mA over the 18 points (the fault's own run, extracted
   core), and the unchanged limit's figures of the CI run of f0af35c read the same as before.

Phase margin at 1 mA in the cold with low-resistance rhigh
   With ss transistors, bcs rhigh and rppd, VIN 1.62 V and -40 C (ss_lowres), the loop kept
   42.6 degrees at 1 mA, with the crossover at 159 kHz (signoff sim of loop at ss_lowres on the
   circuits of 661cbbb, extracted core). The 4 um switch M_Z1, which shorts R_ZC above about
   0.2 mA, sits at the pass-gate voltage, 0.86 V at that point. There its NMOS (threshold 0.89 V
   with the body effect) and its PMOS (1.02 V, body on VIN) were both below threshold, 0.57 uS
   together (hand run of the schematic netlist at that point), so about 1.2 MOhm of the 4.1 MOhm of
   R_ZC stayed in series with the 1.35 MOhm of R_Z and R_ZB. The larger resistance raised the
   crossover and moved the poles of the string's own wiring (about 0.4 pF on each of zc, z1 and z2
   in the extraction of 661cbbb) down towards it. The schematic, without that wiring, kept
   65.7 degrees at the same point (signoff sim of loop with --schematic). In hand runs on the
   extracted netlist of 661cbbb, R_ZC shorted gave 70.5 degrees, M_Z1's PMOS with its body on drv
   70.5 degrees and all four switch devices ten times wider 70.7 degrees, and the wider switches
   kept 67.7 to 80.0 degrees at loads of 0.3 to 10 mA. Both switches are now 40 um in ten fingers,
   about 0.2 MOhm at mid-rail at ss and -40 C (hand run of the schematic netlist), the crossings'
   rows are met (CI run of 55a29ee, extracted core), and the core is 29.6 um wider.

   The changed netlist moved ngspice's search for the operating point elsewhere. At tt, psrr and
   vinref ended on the transient fallback with VOUT at -1.18 V (PSRR -21.5 dB, 420 mV/V), and dcreg
   at ss_cold, -40 C and 1.62 V, tempco and the model check at ss_cold and ff_hot and limitloop at
   ss_cold missed their rows the same way (signoff sim, extracted core). Every DC and AC bench that
   had an ideal current sink now takes the loop bench's sink that lets go below 1 V
   (benches/sink.inc). dcreg and topdc sweep from no load and leave that first point out, psrr,
   vinref, ptatcopy and topdc fall back on a 400 us transient without a ramp, and limitloop on a
   1 ms one. The earlier revision's figures then return: PSRR 38.8 dB and 9.97 mV/V at tt, the model
   within 4.175 mV, and the limit's margins 86.1 to 88.2 degrees (CI run of 55a29ee, extracted core).
