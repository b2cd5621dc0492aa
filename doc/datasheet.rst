gavrefless_ldo datasheet
========================

Description
-----------

gavrefless_ldo is a low-dropout regulator hard macro on IHP SG13G2 that needs no bandgap. It
supplies a 1.20 V rail to one logic island from VIN of 1.62 to 1.98 V, with 1 to 50 mA into an
off-chip 1 uF capacitor, and holds VOUT within 1.08 to 1.32 V from -40 to 105 C without trim.

The reference is part of the error amplifier. A beta multiplier in weak inversion makes a PTAT
current from an rhigh resistor R_REF. The error amplifier is a current comparator that balances
K_P times that current against K_N times the current of a feedback stack hung from VOUT. The stack
holds R_FB (rhigh, interdigitated with R_REF), the diode-connected lv M_BOOST and the
diode-connected hv M_NA. In regulation::

    VOUT = V_GS,NA + V_GS,BOOST + I_NA R_FB,  with I_NA = 2.45 I_PTAT

The two gate-source voltages fall with temperature and the drop across R_FB rises, because
I_PTAT R_REF = n U_T ln K and R_FB and R_REF are the same resistor type. A second stage on VIN
drives the gate of a 5 mm sg13_hv PMOS pass array, with Miller compensation by C_C and R_Z. A
locked test mode lets a production tester read the quiescent current and a 1:1 copy of the PTAT
bias.

Block diagram
-------------

::

           VIN ───────┬──────────────────┬───────────────────┐
                      │                  │                   │
           ┌──────────┴──────────┐ gate ┌┴───────────┐  ┌────┴─────┐
           │ ldo_core            ├──────┤ pass_array │  │ test_mux ├─── TEST
           │ ptat_gen, evr_ea    │      └┬───────────┘  │          │
           │                     ├ copy ─┼──────────────┤          │
           └──────────┬──────────┘       │              └────┬─────┘
                      └────── sense ─────┴──── VOUT          │
                                                  ┌──────────┴────┐
                                                  │ level_shifter │ x2
                                                  └──────────┬────┘
                                                             │ iq_mode, ptat_mode
           TEN, TCK, TDI ──────────────► test_ctrl (DVDD) ───┘
                                              └──────────────────────── TDO

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - ptat_gen
     - weak-inversion beta multiplier with diode-chain start-up, bias-good flag and the PTAT copy
   * - evr_ea
     - current comparator, feedback stack, second stage, C_C and R_Z, soft start and gate pull-up
   * - pass_array
     - sg13_hv PMOS units with a common gate, source on VIN and drain on VOUT
   * - test_mux
     - transmission gate from the PTAT copy to TEST, and the switch that pulls the pass gate to VIN
   * - level_shifter
     - DVDD to VIN shifter for each mode line, inactive whenever DVDD is absent
   * - test_ctrl
     - serial key and mode register on DVDD
   * - pin_pulldown
     - weak sg13_lv NMOS to VSS on each of TEN, TCK and TDI, gate on DVDD

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Domain
     - Function
   * - VIN
     - supply
     - 1.62 to 1.98 V
     - regulator input
   * - VOUT
     - output
     - 1.20 V
     - regulated output, external capacitor to VSS
   * - VSS
     - ground
     -
     - common ground of both domains
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - always-on supply of test_ctrl and the low side of the level shifters
   * - TEN
     - input, internal pull-down
     - DVDD
     - test enable, held low or left floating for normal operation
   * - TCK
     - input, internal pull-down
     - DVDD
     - test clock
   * - TDI
     - input, internal pull-down
     - DVDD
     - key and mode bits, sampled on the rising edge of TCK
   * - TDO
     - output
     - DVDD
     - high while the test mode is unlocked
   * - TEST
     - analog
     - 0 to VIN
     - PTAT copy in the PTAT-copy mode, isolated otherwise

DVDD is a separate supply so that test_ctrl keeps its state while the quiescent-current mode
turns the pass array off. VIN and DVDD may come up in either order.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VIN
     - 1.62
     - 1.80
     - 1.98
     - V
   * - DVDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - junction temperature
     - -40
     -
     - 105
     - C
   * - load current
     - 1
     -
     - 50
     - mA
   * - output capacitance
     - 1
     - 1
     - 1
     - uF
   * - ESR of the output capacitor
     - 0.02
     - 0.02
     - 0.02
     - Ohm
   * - ESL of the output capacitor
     - 1
     - 1
     - 1
     - nH

VOUT is specified from 1 to 50 mA, and the loop is meant to stay stable down to no load: the zero of
the compensation rises as the pass current falls. On the extracted core the phase margin is 62.0 to
88.3 degrees at no load and 63.8 to 78.8 degrees at 0.1 mA over tt, ss_cold and ff_hot (run S1). A
current limit holds the output current between 77.7 and 107.5 mA and the short-circuit supply
current at 90.6 to 121.4 mA (limit and short benches, extracted core, tt, ss_cold and ff_hot, run
S1).

The electrical characteristics assume a package of 1 nH and 50 mOhm in each of VIN, VSS and VOUT,
which every testbench carries. The loop senses VOUT on the die at the VOUT pin, so the 50 mOhm of
the VOUT lead appears in the load regulation (50 mOhm times 49 mA, 2.45 mV from 1 to 50 mA).

The output capacitor is the part that every row measures: 1 uF with 20 mOhm of ESR and 1 nH of ESL.
A sweep over capacitance and ESR was recorded on an earlier revision of the circuits and is
withdrawn. On the present circuit, 1 uF with 0.5 Ohm of ESR falls below 45 degrees of phase margin
at ff_hot and 50 mA (37.9 degrees, run S3), so another capacitor must first be run on the loop
bench. Capacitance below 1 uF, from the part's tolerance or DC-bias derating, is not covered by any
row.

Electrical characteristics
--------------------------

Corners are tt (VIN 1.8 V, 27 C), ss_cold (ss transistors, wcs passives, VIN 1.62 V, -40 C) and
ff_hot (ff transistors, bcs passives, VIN 1.98 V, 105 C). The DC rows sweep VIN over 1.62, 1.8 and
1.98 V and the temperature over -40, 27 and 105 C at each corner, and the current-limit rows sweep
VIN over 1.62 and 1.98 V and the same temperatures. Typical is tt at 27 C and 1.8 V where a row has
conditions, and tt otherwise. The current-limit rows have no point at 1.8 V, so their typical is
given at tt and 27 C for both ends of VIN. Minimum and maximum are the extremes over the corners and
conditions of the row. Every figure is from the extracted regulator. ldo_core, pass_array and
ilimit are simulated as drawn and extracted by Magic with capacitance only, their transistor
fingers merged and their wiring capacitance to vss and couplings below 1 fF lumped to ground
(``make pex``). test_mux, the level shifters and the pull-downs are extracted from their layouts by
signoff. The current limit takes its bias from a stand-in until ldo_core provides the sink. The Run
column names the run in the table that follows.

.. list-table::
   :header-rows: 1
   :widths: 28 24 8 8 8 7 7

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - output voltage
     - 1 to 50 mA, every corner, VIN and temperature
     - 1.1390
     - 1.2016 to 1.2053
     - 1.2739
     - V
     - S1
   * - output voltage, mismatch
     - tt, 30 samples, VIN 1.62 and 1.98 V, -40 and 105 C
     - 1.1667
     -
     - 1.2202
     - V
     - S1
   * - load regulation
     - 1 to 50 mA
     - 3.69
     - 3.69
     - 3.79
     - mV
     - S1
   * - line regulation
     - VIN 1.62 to 1.98 V in DC, highest and lowest VOUT over 1 to 50 mA
     - 0.27
     - 0.31 (highest), 0.48 (lowest)
     - 0.84
     - mV
     - S1
   * - lowest VOUT during VIN steps
     - VIN 1.62 to 1.98 V and back, 1 us edges, 1 and 50 mA
     - 1.0953
     - 1.1883 (1 mA), 1.1443 (50 mA)
     - 1.2079
     - V
     - S1
   * - highest VOUT during VIN steps
     - VIN 1.62 to 1.98 V and back, 1 us edges, 1 and 50 mA
     - 1.2271
     - 1.2933 (1 mA), 1.3008 (50 mA)
     - 1.4275
     - V
     - S1
   * - VOUT span, -40 to 105 C
     - 1 mA
     - 6.97
     - 11.5
     - 23.2
     - mV
     - S1
   * - temperature coefficient, box method
     - 1 mA, -40 to 105 C
     - 41.9
     - 66.2
     - 126.4
     - ppm/C
     - S1
   * - phase margin
     - no load, 1 uF, 20 mOhm, 1 nH
     - 62.0
     - 65.4
     - 88.3
     - deg
     - S1
   * - phase margin
     - 0.1 mA current sink, 1 uF, 20 mOhm, 1 nH
     - 63.8
     - 74.5
     - 78.8
     - deg
     - S1
   * - phase margin
     - 1 mA, 1 uF, 20 mOhm, 1 nH
     - 71.3
     - 74.6
     - 74.7
     - deg
     - S1
   * - phase margin
     - 1.2 kOhm load (1 mA), 1 uF, 20 mOhm, 1 nH
     - 71.1
     - 74.7
     - 75.2
     - deg
     - S1
   * - phase margin
     - 50 mA, 1 uF, 20 mOhm, 1 nH
     - 56.8
     - 60.0
     - 66.8
     - deg
     - S1
   * - phase margin
     - 24 Ohm load (50 mA), 1 uF, 20 mOhm, 1 nH
     - 58.8
     - 61.6
     - 69.1
     - deg
     - S1
   * - unity-gain frequency
     - 1 mA
     - 57.6
     - 66.5
     - 80.5
     - kHz
     - S1
   * - unity-gain frequency
     - 50 mA
     - 147
     - 229
     - 323
     - kHz
     - S1
   * - PSRR
     - 1 kHz, 1 mA
     -
     - 38.8
     -
     - dB
     - S1
   * - VOUT per volt of VIN through the PTAT current
     - 1 kHz, 1 mA
     -
     - 9.97
     -
     - mV/V
     - S1
   * - quiescent current
     - no load, I(VIN)
     -
     - 34.3
     -
     - uA
     - S1
   * - start-up time to 1.08 V
     - 10 us VIN ramp, 1 mA
     - 42.0
     - 87.6
     - 217.6
     - us
     - S1
   * - start-up time to 1.08 V
     - 10 us VIN ramp, 50 mA
     - 41.5
     - 88.6
     - 225.0
     - us
     - S1
   * - start-up settling, VOUT within 10 mV of its final value
     - 10 us VIN ramp, 1 and 50 mA
     - 43.9
     - 95.3 (1 mA), 106.9 (50 mA)
     - 437.8
     - us
     - S1
   * - peak I(VIN) at start-up
     - 1 and 50 mA
     - 50.6
     - 119.9 (1 mA), 188.0 (50 mA)
     - 252.8
     - mA
     - S1
   * - PTAT bias start-up to 90%
     - 10 us VIN ramp
     - 9.0
     - 10.8
     - 13.6
     - us
     - S1
   * - VOUT drift before the first load step
     - 50 us before the step, 5 mA
     - 0.0
     - 0.0
     - 4.55
     - mV
     - S1
   * - undershoot
     - 5 to 50 mA, 100 ns edges
     - 39.4
     - 49.2
     - 64.3
     - mV
     - S1
   * - peak VOUT after load release
     - 50 to 5 mA, 100 ns edges
     - 1.1787
     - 1.2450
     - 1.3263
     - V
     - S1
   * - PTAT bias current
     - every corner, VIN and temperature
     - 0.493
     - 0.934
     - 1.921
     - uA
     - S1
   * - PTAT copy error
     - TEST at 0.6 V, VIN 1.62 to 1.98 V
     - -0.012
     - -0.002
     - -0.001
     - %
     - S1
   * - PTAT copy error, mismatch
     - tt, 30 samples, VIN 1.62 V
     - -0.60
     -
     - 0.71
     - %
     - S1
   * - current-limit threshold, VOUT 50 mV below its value at 50 mA
     - VIN 1.62 and 1.98 V, -40 to 105 C
     - 77.7
     - 90.1 (1.62 V), 90.7 (1.98 V)
     - 107.5
     - mA
     - S1
   * - current-limit fold floor
     - VIN 1.62 and 1.98 V, -40 to 105 C
     - 77.7
     - 90.1 (1.62 V), 90.7 (1.98 V)
     - 107.5
     - mA
     - S1
   * - short-circuit current, mean I(VIN)
     - last 50 us of a 100 us board short of 5 mOhm, 1 and 50 mA
     - 90.6
     - 103.4
     - 121.4
     - mA
     - S1
   * - recovery into 1.08 to 1.32 V after a short
     - 1 and 50 mA
     - 9.5
     - 11.2 (1 mA), 22.3 (50 mA)
     - 149.9
     - us
     - S1
   * - peak VOUT after a short
     - 1 and 50 mA
     - 1.2061
     - 1.2845 (1 mA), 1.2818 (50 mA)
     - 1.4417
     - V
     - S1
   * - phase margin with the limit acting
     - board short of 5 mOhm
     - 86.1
     - 87.3
     - 88.2
     - deg
     - S1
   * - phase margin with the limit acting
     - 6 Ohm load
     - 85.6
     - 87.0
     - 88.2
     - deg
     - S1
   * - current of the limit
     - no load, its bias included
     -
     - 1.55
     -
     - uA
     - S1

Quiescent current, PSRR, the VIN-to-reference figure and the limit's own current are judged at tt
only. The phase margins with the limit acting come from a bench of their own.

The run leaves these rows missed: start-up time to 1.08 V (225.0 us at ss_cold against 200 us),
start-up settling (437.8 us against 300 us), peak I(VIN) at start-up (252.8 mA against 100 mA), VOUT
drift before the first load step (4.55 mV against 2 mV), peak VOUT after load release (1.3263 V
against 1.32 V), highest VOUT during VIN steps (1.4275 V against 1.32 V), peak VOUT after a short
(1.4417 V against 1.32 V) and VOUT per volt of VIN through the PTAT current (9.97 mV/V against
4 mV/V). PSRR misses the specification's stretch goal of 45 dB. Of the tester's readings below, the
quiescent-current reading on the iqreading bench misses its 10% at tt (+43.6%) and is not measured
at ss_cold, where the operating point that ngspice reaches in normal operation comes from its
transient fallback, which is not a DC solution of the circuit (-5.2% at ff_hot). All of these are
open.

The typical span of VOUT over temperature is plotted below from run S2. VOUT against temperature in
5 C steps from the model, and the trim table, are in the Model records. The 200-sample Monte Carlo
of VOUT at VIN 1.62 V is in Monte Carlo of VOUT.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command and revision
   * - S1
     - the CI run of 55a29ee, ``bash .ci/run`` on a clean clone of that revision with its whole
       ``signoff run signoff/gavrefless_ldo.toml``. The figures are from its spec/values.csv, and
       from its bench logs for the VOUT span, the temperature coefficient at ss_cold and ff_hot,
       and the unity-gain frequencies. Line regulation is the change of the dcreg rows' VOUT from
       1.62 to 1.98 V.
   * - S2
     - ``make plots``, the tempco, transient, startup, loop and psrr benches through
       ``signoff sim`` on the circuits of an earlier revision
   * - S3
     - the loop bench at ff_hot through ``signoff sim`` on the circuits of 55a29ee, extracted
       core, in a scratch copy whose board ESR (benches/board.inc) is 0.5 Ohm

Typical curves
--------------

The curves are from run S2 on the extracted core, and each title names its corner.

.. figure:: vout_temperature.png

   VOUT against temperature at 1 mA at tt, ss_cold and ff_hot (tempco bench).

.. figure:: load_step_tt.png

   Load step from 5 to 50 mA at 500 us and back at 600 us, at tt (transient bench).

.. figure:: startup_tt.png

   Start-up after a 10 us VIN ramp at 1 and 50 mA, at tt (startup bench).

.. figure:: loop_tt.png

   Loop gain and phase at 1 and 50 mA with 1 uF, 20 mOhm and 1 nH, at tt (loop bench).

.. figure:: psrr_tt.png

   PSRR at 1 mA, at tt (psrr bench).

.. figure:: ldo_core_layout.png

   Layout of ldo_core, 782.5 x 467.2 um (``make picture``).

Test mode
---------

test_ctrl holds the test mode locked and the regulator in normal operation while TEN is low. TEN
has an internal pull-down, so a floating TEN also keeps the macro in normal operation. After TEN
rises, every rising edge of TCK samples TDI. The first eight bits are the key (B2 hex, 1011 0010),
MSB first. On the eighth rising edge TDO goes high if the key matches. A wrong key leaves the
controller locked, and it ignores TCK until TEN falls. After a correct key, two mode bits follow,
MSB first, and the mode is latched on the tenth rising edge. Later TCK edges are ignored until TEN
falls. Falling TEN resets the controller asynchronously, with TDO and both mode lines low.

.. list-table::
   :header-rows: 1

   * - Mode bits
     - Mode
     - Analog part
   * - 00, 11
     - normal
     - loop closed, TEST isolated
   * - 01
     - quiescent current
     - series gate switch open, pass gate pulled to VIN, second stage clamped so that it carries its
       bias, soft start reset
   * - 10
     - PTAT copy
     - the 1:1 copy of the error-amplifier bias sinks current from TEST

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - TCK frequency
     - 10 MHz at most
   * - TDI change
     - on the falling edge of TCK, so that it is stable half a period either side of the rising edge
   * - first rising TCK edge
     - one TCK period or more after TEN rises
   * - TDO valid
     - after the eighth rising TCK edge
   * - mode valid
     - after the tenth rising TCK edge
   * - reset
     - TEN low, asynchronous

The testmode bench runs test_ctrl in the loop through d_cosim at tt with a 1 MHz TCK, 5 ns edges
and 50 Ohm tester drivers, with six extra TCK edges after the mode bits. Setup and hold times of
the placed controller are not characterised yet, because its OpenROAD flow is not built.

Tester procedure
----------------

Power-up
   Apply VIN of 1.80 V and DVDD of 1.20 V in either order, with TEN, TCK and TDI driven low and
   TEST held at 0.6 V. TEN must be driven low until DVDD has settled, because a TEN already high
   while DVDD rises gives test_ctrl no reset. Every session starts and ends with TEN driven low.
   TEN is never released to its pull-down during a test, which would give the asynchronous reset a
   slow edge (about 20 us into an assumed 50 pF tester channel at ss and 105 C, a hand estimate).
   VOUT reaches 1.08 V within 225 us of the start of a 10 us VIN ramp at every corner (startup,
   run S1; the specification's 200 us is missed at ss_cold), and the readings below may start
   300 us after the ramp.

Unlock
   Raise TEN, then clock in the key B2 hex and the two mode bits, MSB first, as in the test-mode
   timing above. TDO must be high after the eighth bit, or the die has failed the key sequence.
   Each mode needs its own unlock, because the mode is held until TEN falls.

Quiescent-current reading
   Before unlocking, hold VOUT at 1.20 V from a low-impedance tester supply. This supply then
   feeds the logic island and the feedback stack, so I(VIN) contains neither. Unlock with mode
   bits 01, wait 20 us and average I(VIN). Leave the VOUT supply connected until TEN has fallen.
   The quiescent current is::

       Iq = I(VIN) + 6.3 I_TEST

   where I_TEST is the PTAT-copy reading below. The second term puts back the currents that VIN
   carries in normal operation and not in this mode, the feedback stack and the comparator's
   reference branch among them, per unit of PTAT current. The factor 6.3 balances the reading's
   error over tt, ss_cold and ff_hot in the iqreading bench on the schematic (+1.0, +5.4 and
   -5.2 %, an earlier revision). On the extracted core the testmode bench reads +9.0 % at tt
   (run S1), inside the project's 10 %, while the iqreading bench's DC operating points read
   +43.6 % at tt, so the factor is to be refitted. The limit is 40 uA at typical.

PTAT-copy reading
   Hold TEST at 0.6 V, unlock with mode bits 10, wait 5 us and average the current that TEST
   sinks. The copy matches the error-amplifier bias within 5% at every corner and VIN, and within
   0.71% in the simulations (PTAT copy error above), so the reading stands for the internal bias.
   At 27 C the bias is 0.934 uA at tt, 0.743 uA at ss with wcs passives and 1.258 uA at ff with
   bcs passives (dcreg, run S1), and it rises with temperature to 1.921 uA at ff_hot and 105 C.
   The reading also gives I_TEST for the Iq calculation.

Return to normal operation
   Drive TEN low. test_ctrl resets, TDO and both mode lines fall, and the loop closes again. After
   the quiescent-current mode the soft start restarts, so VOUT comes back without overshoot (peak
   1.2009 V in the 150 us after the exit). A TEN reset from the PTAT-copy mode leaves the soft start
   alone and moves VOUT by 8.74 mV at most under a 50 mA load. Both figures are from the testmode
   bench of run S1. The VOUT hold may be released once TEN is low.
