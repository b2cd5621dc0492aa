Design review
=============

The plan was reviewed twice before design work. The first review found DR1 to DR10, the second
SR1 to SR4. The first landing, the whole regulator on the schematic, was reviewed on its
simulations and found LR1 to LR8. The changes that followed (stack, multiplier, compensation and
start-up) were reviewed against the specification from a written description of the changed plan
alone, and found AR1 to AR5 for the stack and multiplier and AR6 to AR8 for the compensation
and start-up. The first release was reviewed on its extracted core and found RV1 to RV6; its plan
for a clean reference path, a current limit and a higher-gain amplifier was reviewed and found NR1 to
NR4; the circuits that followed were reviewed from a written description of the changed plan alone
and found CR1 to CR10. Each row gives the failing case, its severity, the fix that the design carries and
the bench or run that covers it. Bench names are those of ``signoff/gavrefless_ldo.toml``. The
figures of a failing case are the reviewers' hand calculations on the plan, not simulations. A figure
of the design names its run and comes from the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A strong-inversion multiplier makes I_PTAT R_REF follow 1/(beta R_REF), so VOUT moves by
       more than 100 mV with the absolute rhigh value and misses the window at the crossings.
     - high
     - The multiplier pair runs in weak inversion (W/L 50 at 1 uA, inversion coefficient 0.09 at
       27 C), so that I_PTAT R_REF = n U_T ln K and the R_FB drop depends only on R_FB/R_REF. The
       rhigh corner still moves VOUT by +27.5 and -20.0 mV at 27 C, through the two V_GS (see SR3).
     - dcreg (vout_low, vout_high) at three corners, VIN and temperatures; gmid; stackvgs;
       signoff/crossings.toml
   * - DR2
     - At a PTAT stack current each V_GS is only weakly CTAT, so a plan that assumed -1.2 mV/K
       leaves VOUT rising by tens of millivolts at 105 C.
     - high
     - Both stack devices run in weak inversion, and R_FB is chosen from their slopes measured at
       their own PTAT current.
     - tempco (printed slopes of the three stack terms), dcreg at -40 and 105 C, tempco
   * - DR3
     - T^1.5/R(T) is convex, so a strong-inversion PTAT term leaves a 35 mV bow.
     - medium
     - The weak-inversion PTAT term is linear in T; the temperature budget is 15 mV.
     - tempco (eleven temperatures)
   * - DR4
     - An NMOS second stage ties the pass gate to VSS, so PSRR is only the error-amplifier gain
       and M_P4's drain follows VIN.
     - medium
     - The second stage is an sg13_hv PMOS common-source stage with its source on VIN, and the
       multiplier mirror is cascoded.
     - psrr; dcreg at VIN 1.62, 1.8 and 1.98 V
   * - DR5
     - At no load the stack's 2 uA leaves the pass gm so low that two integrators cross near
       1 kHz with 6 degrees of margin.
     - medium
     - The comparator node has a diode-connected load that the second stage mirrors, which gives
       a finite first-stage gain and one pole at the no-load crossover.
     - loop (no-load margin printed beside the two rows); iq (spread over its window)
   * - DR6
     - With no gate pull-up at start-up the pass array follows the VIN ramp and VOUT reaches VIN.
     - high
     - A weak PMOS holds the pass gate at VIN until the bias is good, then a soft start raises
       the comparator reference.
     - transient (vout_error counts overshoot); startup; testmode (peak VOUT after the
       quiescent-current mode)
   * - DR7
     - A diode chain that can start the multiplier at 1.62 V injects current at 1.98 V, or one that
       stays off at 1.98 V cannot start at ss and -40 C.
     - high
     - The chain pulls up a start node that a mirror of I_PTAT pulls down, so the start device
       is off in operation.
     - biasstart at every corner, with the change of I_PTAT over VIN printed
   * - DR8
     - Clamping the second stage off and reading I(VIN) misses its 15 uA, so a bad die passes.
     - high
     - A series switch isolates the pass gate, the second-stage output is pulled to VIN so that
       the stage carries exactly its bias, and the stack current is added by calculation.
     - testmode (quiescent-current reading against the normal no-load iq); datasheet procedure
   * - DR9
     - A 100 um2 multiplier pair spends the whole mismatch budget.
     - medium
     - Pair units of 400 um2 or more and mirrors sized for 0.5%.
     - dcreg mismatch rows (30 samples); the 200-sample Monte Carlo target
   * - DR10
     - Bounding only the main transient lets 210 runs take 79 minutes.
     - medium
     - Every deck has a budget: 30 s for a DC deck and 3 minutes for a transient.
     - the wall time printed by .ci/run
   * - SR1
     - A TEN reset that restarts the soft start drops VOUT under a 50 mA load.
     - high
     - The soft start restarts only while the bias is not good and while the quiescent-current
       control is high; a TEN reset from any other mode leaves the reference alone.
     - testmode_ten_reset row (VOUT change across a TEN reset at 50 mA)
   * - SR2
     - Reading Iq as I(VIN) plus the current fed into VOUT counts the logic island's own current.
     - high
     - The tester reads I(VIN) in the quiescent-current mode and adds the stack current,
       calculated from the PTAT-copy reading.
     - testmode_iq_reading row; the tester procedure in doc/datasheet.rst
   * - SR3
     - Opposed transistor and resistor corners (ss with low rhigh, ff with high rhigh) add
       instead of cancel, and can leave the window.
     - medium
     - The pair and both stack devices run in weak inversion, with the hv M_NA at the bottom of
       the stack. ss with bcs rhigh reaches 1.315 V and ff with wcs rhigh 1.070 V (105 C, 1.62 V)
       after three recorded attempts. The low side stays open and is listed in signoff/pending.
     - signoff/crossings.toml (vout_low, vout_high, bias_on, bias_startup), run by CI
   * - SR4
     - The effect of TCK edges after the mode bits was undefined.
     - medium
     - The mode is latched on its second bit and later TCK edges are ignored until TEN falls.
     - testmode (six TCK edges with TDI low follow the mode bits, counted by mode_errors); the
       logic bench, listed in signoff/pending until built

Review of the first landing
---------------------------

The figures of a failing case come from the signoff runs and extra decks of the first landing.
The figures of a fix come from the whole ``signoff run`` of signoff/gavrefless_ldo.toml and
signoff/crossings.toml on the extracted core (the CI run of the revision that set rshunt in the drawn
core's benches), unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - The VOUT error of the function rows started at 120 mV by definition, so it read 119.2 mV at
       tt and 119.95 mV at ss_cold whatever the circuit did.
     - high
     - The error counts from 50 us after VOUT first reaches 1.08 V, with the start-up overshoot
       taken from that crossing. The load step moved from 150 to 300 us because VOUT at ss_cold
       was still rising at 150 us. Now 27.4 mV at tt and 69.2 mV at ss_cold.
     - function_typical, function_corners; known-answer tests of ``vout_error``
   * - LR2
     - VOUT sat at 1.221 V at tt and 1.29 V at ss_cold, with 20 mV of margin on the high side.
     - high
     - hv M_NA at the bottom of the stack, a long lv M_BOOST on top, seven R_FB units and K_P = 8.
       VOUT is 1.195 to 1.205 V at tt and 1.132 to 1.275 V over the three corners.
     - vout_low, vout_high
   * - LR3
     - Crossed corners left the window (1.406 V with ss and bcs rhigh, 1.061 V with ff and wcs
       rhigh), with the pair and the stack in moderate inversion.
     - medium
     - Pair and stack at inversion coefficients of 0.09 to 0.095 at 27 C, a VOUT budget measured
       one term at a time, and three recorded attempts. ss with bcs reaches 1.315 V (met) and ff
       with wcs 1.070 V at 105 C and 1.62 V (open, in signoff/pending).
     - signoff/crossings.toml (vout_low, vout_high), run by CI; gmid; stackvgs
   * - LR4
     - The 50 to 5 mA release lifted VOUT to 1.332 V at ss_cold inside the blank window, and the
       R_Z C_C doublet took 70 us to settle within 2 mV.
     - high
     - C_C halved to 25 pF, so the recovery takes 32 to 47 us. The peak is still 1.3207 V at
       ss_cold, about 55 mV above VOUT of 1.267 V there (open, in signoff/pending).
     - release_peak; transient.release_settle_us printed at every corner
   * - LR5
     - The pass array conducted before the bias was good, and the peak I(VIN) at start-up was
       140 to 250 mA.
     - high
     - M_PU (20/0.45 um) and the drive clamp M_CL2 hold the pass gate at VIN until bgood, and the
       rate limit through C_RL holds the rise of VOUT after it. Peak 12.9 to 59.4 mA.
     - startup_inrush; fault rate_cap_on_vss
   * - LR6
     - A DC operating point of dcreg came only through ngspice's transient fallback, with VOUT at
       0.2 V.
     - high
     - Not reproduced. With the multiplier held off, the diode chain lifts the start node to
       1.53 V (ss, wcs, -40 C, 1.62 V). The start-node sink MSM is 8/2 um, and every DC bench
       prints the PTAT current read at the core's ports. On the extracted core dcreg at ff, -40 C
       and 1.62 V found no operating point at all, a numerical failure of ngspice (see the design
       notes), until the drawn core's benches set rshunt=1e15; the bias then reads 0.844 uA there.
     - bias_dcreg, bias_ptatcopy, bias_tempco, bias_psrr, bias_biasstart (at least 0.3 uA at
       every corner); bias_on and bias_startup_dc in signoff/crossings.toml
   * - LR7
     - The PTAT-copy figure compared two internal source voltages, so mismatch of the two
       degeneration resistors never showed.
     - medium
     - ldo_core brings out the multiplier's sink (ibias) and the error amplifier's reference
       diode (iref) as two ports, and the bench compares the TEST-pin current with the current
       between them. This reads the same on the extracted core.
     - ptat_copy, ptat_copy_mismatch
   * - LR8
     - PSRR was 27.4 dB at 1 kHz against the stretch 45 dB, with the multiplier's current moving
       3% per volt of VIN.
     - low
     - One attempt with 400/8 um multiplier units cut the DC line sensitivity of I_PTAT from 0.69
       to 0.30% but gave 20.8 dB, so it was not kept. The loop gain at 1 kHz limits the row
       (17.6 dB now).
     - psrr (stretch), listed in signoff/pending

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR1
     - With K_P/K_N = 2 and I_PTAT R_REF = U_T ln K (the pair's bulk is on VSS), the written
       balance gives VOUT near 1.10 V at tt. The comparator's diode load M_PD also sinks through
       M_N4, so the stack carries more than twice I_PTAT, and a test-mode calculation with a
       factor of 2 would be wrong.
     - high
     - The circuit is unchanged. M_PD carries a tenth of the second-stage current, and the stack
       carries about 2.4 times I_PTAT (2.46 at tt and 27 C in an operating point of dcreg run by
       hand on the schematic). The tester's calculation used 2.39, refitted to 6.3 with the amplifier of NR1.
     - testmode_iq_reading; dcreg; model_agreement (the model, in signoff/pending)
   * - AR2
     - The measured crossing figures span 244.5 mV (1.0702 to 1.3147 V) against the 240 mV
       window, so no centring can meet both sides.
     - high
     - None in this design. The low side stays open in signoff/pending with its best figure. The
       one-time R_FB trim removes the process term.
     - signoff/crossings.toml
   * - AR3
     - Adding the one-device threshold shifts to the typical VOUT puts the fast corner at
       1.112 V at 27 C, below the reported 1.132 V.
     - medium
     - None needed. The signoff corners switch the lv and hv libraries together (both mos_ff
       lines in every ff_hot deck) and pair ff with bcs passives, which lifts the stack current.
       The crossing of ff with wcs passives is the low case (AR2).
     - vout_low at ff_hot; signoff/crossings.toml
   * - AR4
     - From the kit's matching figures, VOUT mismatch is about 10 mV sigma (M_NA against M_N4
       6.3 mV, K_P 4.6 mV, R_FB against R_REF 4.4 mV), twice the plan's 15 mV at 3 sigma.
     - medium
     - No change in this landing. The mismatch rows hold with more than 80 mV of margin, and the
       200-sample Monte Carlo records the spread and the yield.
     - vout_low_mismatch, vout_high_mismatch; ``make montecarlo``
   * - AR5
     - One R_FB unit moves VOUT by 57 to 70 mV, too coarse a step for the later trim.
     - low
     - None in this design, since the trim is later work. A trim would need finer units at the
       bottom of R_FB.
     - not covered; the model's trim table, in signoff/pending
   * - AR6
     - The 50 to 5 mA release overshoots the settled VOUT by 50 to 58 mV at every corner, so at
       ss_cold, where VOUT is about 1.27 V, the peak is 1.327 V. The rate limit and C_C change it by
       no more than 5 mV, and R_Z of 750 kOhm costs the 50 mA margin.
     - high
     - None found within the window (see LR4). The row stays open in signoff/pending.
     - release_peak
   * - AR7
     - On a reduced copy of the loop the rate limit passes under 1 nA at VOUT ramps of 15 to
       45 mV/us, because R_RLD takes about 3 uA before M_RLD conducts, so it could not be what
       limits the inrush.
     - medium
     - Not confirmed on the whole regulator. In the startup deck at tt and 50 mA (schematic, run by
       hand) the rate node sits at 0.53 to 0.59 V while VOUT rises at about 18 mV/us, and with
       C_RL's plate moved to VSS the peak I(VIN) rises from 56 to 134 mA. Without R_RLD the peak
       is 53 mA, but VOUT reaches 1.08 V at 115 us instead of 79 us, so R_RLD stays.
     - startup_inrush; fault rate_cap_on_vss
   * - AR8
     - With C_C at 25 pF the phase margin dips below 45 degrees between no load and 1 mA (44
       degrees at 300 uA, 37 degrees at 100 uA).
     - low
     - None in the circuit. The specification's load range starts at 1 mA, where the margin is
       56.1 degrees or more, and at no load it is 71 to 90 degrees. The datasheet states the
       minimum load.
     - phase_margin_light at 1 mA; the minimum load in doc/datasheet.rst

Review of the test-pin change
-----------------------------

A pull-down on TEN was added to the macro, so that a floating pin holds test_ctrl in reset. The
changed plan was reviewed against the specification alone, with DC runs of the pull-down device
at five process corners, -40 to 105 C and DVDD of 1.08 to 1.32 V (2.34 to 7.98 uA with TEN at
DVDD, 1.54 uA at 0.3 DVDD at ss and 105 C).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR1
     - The application case, TEN open, ran only at tt, where the test-mode bench runs, and the
       Icarus reset test models a pull-down of its own.
     - medium
     - A bench with TEN, TCK and TDI left open, DVDD rising 20 us after VIN and test_ctrl in the
       loop, at every corner and at DVDD of 1.08 and 1.32 V.
     - tenopen (open_pins_level, open_pins_modes, open_pins_vout_low, open_pins_vout_high)
   * - TR2
     - TCK and TDI float in the application too. An input near mid-rail draws 13.6 uA from DVDD
       at tt and 47 uA at ff and 105 C through one sg13g2_inv_1.
     - low
     - The same pull-down leaf (pin_pulldown) is placed on TCK and TDI.
     - tenopen (open_pins_level)
   * - TR3
     - The lv pull-down sees DVDD while VIN is absent, against the plan's rule that sg13_lv sits
       only below VOUT.
     - low
     - None in the circuit. Devices of the DVDD domain are sg13_lv, as test_ctrl's cells and the
       shifters' low side are, because DVDD never exceeds 1.32 V. The rule on VOUT covers the
       analog path from VIN.
     - not covered by a row; stated in doc/test_ctrl.rst
   * - TR4
     - A TEN already high while DVDD rises gives test_ctrl no reset, and a TEN released to the
       pull-down falls in some 20 us into a 50 pF tester channel.
     - low
     - The tester holds TEN low until DVDD has settled, and starts and ends every session by
       driving TEN low, never by releasing it.
     - the tester procedure in doc/datasheet.rst

Review of the first release
---------------------------

The failing cases come from runs of the first release on its extracted core. The figures of a fix
name their bench; "schematic" marks a figure of ``signoff sim --schematic`` at the named corner,
"extracted" one of the redrawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The reference moves with VIN. The soft-start RC on M_P4's gate divides against 282 fF of
       ground-referenced parasitics, and the multiplier's eight-unit side drains into q, which
       follows VIN. PSRR is 17.6 dB at 1 kHz, and fast VIN steps move the reference.
     - high
     - A switch shorts R_SS once a timer from bgood runs out, NMOS cascodes hold the multiplier and
       its copies, and the reference nets are shielded by VIN-referenced metal. The PTAT current
       moves 1.27 %/V at 1 kHz (4.5 %/V before). PSRR and VIN to the reference still miss their
       limits, and so does the line transient at ss_cold.
     - psrr (1 kHz at every corner, lowest from 10 Hz to 10 MHz at tt), vinref (vin_reference),
       linestep (line_transient_low, line_transient_high), startup (startup_settle)
   * - RV2
     - No current limit: a short draws 231 mA at tt and 383 mA at ff, -40 C and 1.98 V.
     - high
     - ilimit: a sense slice of the pass array with its drain held at VOUT, against n U_T ln K
       across a metal sense resistor, pulls the pass gate toward VIN. The limit is flat, without
       foldback, because a flat limit already meets the 150 mA short budget and stays above a
       50 mA load at every corner, so no fold floor can latch.
     - limit (limit_threshold, limit_floor), short (short_circuit_current, short_recovery,
       short_release_peak, at 1 mA and with a 50 mA sink), limitloop, limitiq
   * - RV3
     - RD1 with RD2 and RB with RCOPY were drawn as consecutive strings, and MREF and MCOPY at the
       two ends of a row. A 1 % gradient between RD1 and RD2 moves VOUT by 14.5 mV at tt
       (dcreg on a copy of the extracted core with the RD1 units 1 % longer).
     - high
     - The strings are interleaved about a common centroid with end dummies, and MREF and MCOPY
       are each split in two halves on both sides of M1.
     - the centroid row of signoff/ldo_core.toml (at most 1 um), from ``python3 -m meas.rules
       --matched`` on the drawn GDS
   * - RV4
     - The diode load M_PD holds the amplifier's DC gain near 40 dB, so load and VIN terms spend
       15 mV of the window and the crossings span 244.5 mV against 240 mV.
     - high
     - The diode load is cut to 0.2 uA and K_P raised to 48/5 units. A zero that rises to 8 MOhm at
       no load keeps the light-load margin (CR8). DC loop gain 75 to 97 dB, load regulation
       3.7 mV at tt, of which 2.45 mV is the VOUT package resistance (schematic).
     - dcreg (load_regulation), signoff/crossings.toml, loop (phase_margin_noload,
       phase_margin_100ua)
   * - RV5
     - The load steps came before VOUT had settled at ss_cold, so the release peak was understated.
     - medium
     - The steps are at 500 and 600 us, and the drift over the 50 us before the first step is a row.
       The release peak at ss_cold is still above 1.32 V.
     - transient (transient_settle_drift, release_peak)
   * - RV6
     - The benches had an ideal supply path, so no bench saw the package or a shared ground.
     - medium
     - Every regulator bench carries 1 nH and 50 mOhm on VIN, VSS and VOUT (benches/package.inc);
       the loop senses VOUT on the die at the VOUT pin, and the datasheet states the package.
     - every regulator bench through benches/board.inc
   * - NR1
     - Removing M_PD moves VOUT down by about 100 mV, since its 1.5 uA is part of the stack current.
     - high
     - K_P of 48/5 units carries the balance. The remaining 0.2 uA diode shifts VOUT by about
       10 mV, is included in every corner and crossing run, and the tester's reading is checked at
       every corner.
     - dcreg, signoff/crossings.toml, iqreading (iq_reading)
   * - NR2
     - A high-impedance comparator node leaves 4.5 degrees at no load.
     - high
     - The adaptive zero of CR8: R_Z is 0.5 MOhm above about 2 mA, 1.5 MOhm from about 0.2 to 2 mA
       and 8 MOhm below.
     - loop (phase_margin_noload, phase_margin_100ua, and the resistive rows), every corner
   * - NR3
     - Start-up inrush returns to 180 to 300 mA once the comparator node is high-impedance.
     - high
     - The RC soft start on M_P4's gate is kept for start-up and shorted after it, and the output
       rate limit stays. A switch-driven ramp (211 mA at ff_hot), a cascode soft start (128 to
       180 mA) and a third of R_SS (154 mA) all failed; the kept RC meets the inrush row but
       settles only after about 360 us at ss_cold.
     - startup (startup_inrush, startup, startup_settle)
   * - NR4
     - A threshold from the PTAT current spreads 3.9:1, so a fold ratio that holds ff_hot at
       100 mA latches a 50 mA load at ss_cold.
     - high
     - ilimit's threshold is n U_T ln K across a metal resistor with the slice's drain at VOUT
       (77.7 to 106.1 mA over the corners, limit bench, schematic core), without foldback.
     - limit, short (with a 50 mA current-sink load)

Review of the changed plan for the reference path
-------------------------------------------------

The failing cases are the reviewer's hand estimates on the written plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - The crossings leave 0.7 and 2.4 mV of margin, so mismatch and extraction can push VOUT out.
     - high
     - None in this change. The mismatch rows run at every corner on the extracted core; the
       crossings and mismatch results are in signoff/pending where missed.
     - dcreg (vout_low_mismatch, vout_high_mismatch), signoff/crossings.toml, make montecarlo
   * - CR2
     - At a corner where VOUT settles near 1.08 V, a slow soft-start tail delays the 1.08 V crossing.
     - high
     - None in this change; the settling row at ss_cold is missed and listed.
     - startup (startup, startup_settle)
   * - CR3
     - Transmission gates at mid-rail can leave hundreds of kOhm, a pole inside the loop.
     - medium
     - The test-mode gate is 200/400 um wide. The adaptive-zero switches are 40 um in ten
       fingers, about 0.2 MOhm at mid-rail at ss and -40 C; 4 um left 42.6 degrees at 1 mA with bcs
       rhigh (loop, extracted core, 661cbbb).
     - loop at ss_cold (every load); loop at ss_lowres and ff_highres in signoff/crossings.toml
   * - CR4
     - The output rate limit is a second loop, not seen by a probe that excludes it.
     - high
     - The loop bench opens the loop at the core's VOUT input, which the rate limit's capacitor
       also senses, so its path passes the probe.
     - loop, every corner and load
   * - CR5
     - The release peak at ss_cold is above 1.32 V and the gate slews at about 0.4 V/us.
     - high
     - None in this change; listed.
     - transient (release_peak) at every corner
   * - CR6
     - The level shifters can power up in either state while DVDD is absent, and a wrong state
       keeps the regulator off.
     - medium
     - The pin pull-downs hold TEN low so test_ctrl resets, and the tenopen bench starts with
       open pins; the shifters' power-up with DVDD late is not yet a row.
     - tenopen, testmode
   * - CR7
     - The multiplier's headroom at 1.62 V and ss_cold, and a zero-current state now that ncas is
       fed by the multiplier itself.
     - medium
     - The start-up device pulls q, the PMOS diode node, so the PMOS side starts the ncas branch
       before the NMOS cascodes conduct.
     - biasstart at every corner, ptatcopy at VIN 1.62 V
   * - CR8
     - The adaptive-zero thresholds move with I_PTAT and the sense device's mismatch, and the
       switches have no hysteresis.
     - medium
     - None in this change beyond a 10:1 window for each threshold. Margins at loads between the
       rows are not yet swept.
     - loop at 0, 0.1, 1 and 50 mA and the resistive loads
   * - CR9
     - The limit threshold follows the sense resistor's spread, and the pair's offset adds about
       4 % sigma.
     - medium
     - The threshold row runs at every corner with its resistor corner; a mismatch run of the
       limit is not yet a row.
     - limit (limit_threshold)
   * - CR10
     - The reference path alone leaves 43.3 dB of PSRR, short of the 45 dB stretch.
     - low
     - None in this change; listed.
     - vinref, psrr
