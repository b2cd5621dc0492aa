Behavioural model
=================

model/gavrefless_ldo.va is a DC model of the regulator in Verilog-A, compiled by OpenVAF
(``make model``, build/model/gavrefless_ldo.osdi). It follows the equations of the embedded
reference:

.. code-block:: none

   I_PTAT = n (1 + a_n dT) U_T ln K / R_REF,     R_REF = 2 R_unit,  R_FB = 7 R_unit
   R_unit = R_0 (1 + a_1 dT + a_2 dT^2)
   I_NA   = (K_P I_PTAT + I_PD) / K_N
   V_GS   = V_0 + b_1 dT + b_2 dT^2 + m U_T ln(I_NA / 2 uA)     for M_NA and M_BOOST each
   VOUT   = V_GS,NA + V_GS,BOOST + I_NA R_FB + S_line (VIN - VIN_fit) - R_out (I_load - 1 mA)

dT is the temperature less 27 C. I_PD is the current of the comparator's diode load M_PD, which
M_N4 carries on top of K_P I_PTAT, so the stack runs at about 2.4 I_PTAT rather than 2 I_PTAT.
The output is a current from vin into vout, so the load current is drawn from vin. The model has
no dropout, no dynamics and no test mode.

Parameters
----------

=========================  ========  ============================================  ======================
Parameter                  Unit      Quantity                                      Source
=========================  ========  ============================================  ======================
pair_ratio                 1         K of the multiplier pair                      design (8)
pair_slope                 1         n in I_PTAT R_REF = n U_T ln K at 27 C        core bench
pair_slope_tc_per_k        1/K       temperature coefficient of n                  core bench
unit_ohm                   Ohm       rhigh unit of R_FB and R_REF at 27 C          core bench
unit_tc1_per_k             1/K       first-order coefficient of the unit           core bench
unit_tc2_per_k2            1/K2      second-order coefficient of the unit          core bench
ref_units, fb_units        1         units of R_REF and R_FB                       design (2, 7)
k_p, k_n                   1         mirror ratios M_P4/M_P3 and M_N4/M_NA         design (8, 4)
diode_load_a               A         I_PD at 27 C                                  core bench
diode_load_tc1_a_per_k     A/K       first-order change of I_PD                    core bench
diode_load_tc2_a_per_k2    A/K2      second-order change of I_PD                   core bench
stack_ref_a                A         stack current of V_0                          fixed (2 uA)
vgs_na_v, vgs_boost_v      V         V_0 of M_NA and of M_BOOST                    core bench
vgs_*_tc1_v_per_k          V/K       b_1                                           core bench
vgs_*_tc2_v_per_k2         V/K2      b_2                                           core bench
slope_na, slope_boost      1         m, the weak-inversion slope factor            core bench
output_ohm                 Ohm       R_out, load regulation                        core bench, 50 mA
fit_load_a                 A         load of the fit                               fixed (1 mA)
line_v_per_v               V/V       S_line                                        core bench, other VIN
fit_vin_v                  V         VIN of the fit                                corner
tnom_c                     C         reference temperature                         fixed (27)
=========================  ========  ============================================  ======================

Fit
---

The modelcheck bench (meas/modelcheck.py) fits the parameters at its own corner from two block
benches on the extracted core, and never reads the regulator's VOUT for them.

benches/modelcheck_pass.sp sweeps the source-gate voltage of pass_array with its drain at 1.2 V
from -40 to 105 C in steps of 14.5 C, and gives the gate voltage at 1 mA and at 50 mA.

benches/modelcheck_core.sp opens the loop at the stack. A current source forces the stack current
into vout of ldo_core, the pass gate is held at the gate voltage of the pass bench for 1 mA, and
the bias ports are joined through an ammeter as in the regulator. The stack current is swept from
0.3 to 8 uA at each temperature. The comparator balances where the held gate draws no current,
and at that stack current the bench reads I_PTAT, R_FB from the drop from vout to fb, and I_PD as
K_N I_NA - K_P I_PTAT. V_GS,NA (nb) and V_GS,BOOST (fb less nb) are fitted by least squares over
the sweep points within a factor of 1.5 of the balanced current. The same sweep with the gate held
for 50 mA, and at the other end of the VIN range, gives R_out and S_line from the stack voltage at
balance, at the corner's own temperature.

Agreement
---------

The bench then runs the compiled model (``pre_osdi`` in the deck) and the transistor-level
regulator (extracted ldo_core with pass_array, test_mux and level_shifter from their schematics)
from -40 to 105 C in steps of 14.5 C at 1 mA and the corner's VIN, and prints the largest
difference as ``max_error_mv``, which the row model_agreement holds to 5 mV. The bench fails when
a simulation fails, a table is missing or garbled, or a sweep never balances.

The figures of each corner are in doc/model_records.rst, with VOUT against temperature in 5 C
steps and the R_FB trim table. In a run of ``signoff sim signoff/gavrefless_ldo.toml modelcheck
--corner tt`` of this revision (model figures against the extracted core), the fitted equations
stay within 0.8 mV of the core bench's own stack voltage at balance, and that voltage lies 2.5 mV
above the regulator at -40 C and meets it from 30 C up, so most of the difference comes from the
open loop of the core bench rather than from the fit.
