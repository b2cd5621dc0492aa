Design review
=============

The plan was reviewed twice before design work. The first review found DR1 to DR10, the second
SR1 to SR4. Each row gives the failing case, its severity, the fix that the design carries and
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
     - testmode_iq_reading row; the datasheet's tester procedure, listed in signoff/pending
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
