# gavrefless_ldo

gavrefless_ldo is a bandgap-free low-dropout regulator hard macro on IHP SG13G2. It makes a 1.20 V
rail for one logic island from VIN of 1.62 to 1.98 V and delivers 1 to 50 mA into an off-chip 1 uF
capacitor (20 mOhm ESR, 1 nH ESL), from -40 to 105 C, within 1.08 to 1.32 V untrimmed. The reference
is embedded in the error amplifier. A weak-inversion beta multiplier makes a PTAT current, and the
error amplifier's current comparator balances a multiple of it against the current of a feedback
stack hung from VOUT, so that

    VOUT = V_GS,NA + V_GS,BOOST + I_NA R_FB,  with I_NA = 2.45 I_PTAT

The two gate-source voltages fall with temperature and the drop across R_FB rises, since
I_PTAT R_REF = n U_T ln K and R_FB and R_REF are the same rhigh unit. A locked test mode gives a
production tester the quiescent current and a 1:1 copy of the PTAT bias.

```
            VIN ─────────┬──────────────────────┬──────────────┐
                         │                      │              │
                 ┌───────┴────────┐     ┌───────┴──────┐  ┌────┴─────┐
                 │ ldo_core       │gate │ pass_array   │  │ test_mux │── TEST
                 │  ptat_gen      ├─────┤ 5 mm sg13_hv ├──┤ copy TG, │
                 │  evr_ea        │     │ PMOS         │  │ pull-up  │
                 └──┬─────────┬───┘     └───────┬──────┘  └────┬─────┘
                    │ icopy   │ vout            │ VOUT         │ ptat, iq
                    └─────────┴─────────────────┴── VOUT  ┌────┴──────────┐
                                                          │ level_shifter │ x2
  TEN TCK TDI ── test_ctrl (DVDD) ── iq_mode, ptat_mode ──┤ DVDD to VIN   │
  TDO ─────────┘                                          └───────────────┘
```

| Block | Kind | Source |
|---|---|---|
| ptat_gen | xschem leaf | xschem/ptat_gen.sch |
| evr_ea | xschem leaf | xschem/evr_ea.sch |
| pass_array | xschem leaf, written by xschem/pass_array.py, drawn in Magic | xschem/pass_array.sch, layout/pass_array.tcl |
| test_mux | xschem leaf, drawn in Magic | xschem/test_mux.sch, layout/test_mux.tcl |
| level_shifter | xschem leaf, drawn in Magic | xschem/level_shifter.sch, layout/level_shifter.tcl |
| ilimit | xschem leaf, the current limit, drawn in Magic | xschem/ilimit.sch, layout/ilimit.tcl |
| pin_pulldown | xschem leaf, drawn in Magic, on TEN, TCK and TDI | xschem/pin_pulldown.sch, layout/pin_pulldown.tcl |
| ldo_core | SPICE, drawn in Magic | spice/ldo_core.spice, layout/ldo_core.tcl |
| gavrefless_ldo | SPICE, the analog top, drawn in Magic | spice/gavrefless_ldo.spice, layout/gavrefless_ldo.tcl |
| test_ctrl | SystemVerilog | rtl/test_ctrl.sv |
| model | Verilog-A, compiled by OpenVAF | model/gavrefless_ldo.va |

## Results

The tables below are from the CI run of 55a29ee, extracted core, that is `bash .ci/run` on a clean
clone of that revision with its whole `signoff run signoff/gavrefless_ldo.toml`. Every figure of
the regulator is from its extracted cells. ldo_core, pass_array and ilimit are simulated as drawn
and extracted by Magic with capacitance only, their transistor fingers merged and their wiring
capacitance to vss and couplings below 1 fF lumped to ground (`make pex`). test_mux, the level
shifters and the pull-downs are extracted from their layouts by signoff. The current limit takes
its bias from the stand-in of benches/limbias.inc until ldo_core provides the sink. Corners are tt
(1.8 V, 27 C), ss_cold (ss, wcs passives, 1.62 V, -40 C) and ff_hot (ff, bcs passives, 1.98 V,
105 C), and mismatch rows take 30 fixed-seed samples at tt.

The regulator's configuration ends in SIGNOFF OPEN. Nine rows are missed or not measured, PSRR
misses its stretch goal, and the planted fault rate_cap_on_vss can catch nothing while its own row
fails. `signoff/pending`, which `.ci/run` prints with the wall time of the run, lists each of them
with its reason. The other three planted faults are caught, every other configuration ends in
SIGNOFF PASS, and the run took 3,460 s. The run's own table labels its rows "on the schematic" only
because the kit's sg13g2_buf_1, which drives the mode lines in the benches, has no layout.

| Row | Limit | Worst | Where |
|---|---|---|---|
| lowest VOUT, 1 to 50 mA | at least 1.08 V | 1.1390 V | ff_hot, -40 C, 1.62 V |
| highest VOUT, 1 to 50 mA | at most 1.32 V | 1.2739 V | ss_cold, -40 C, 1.98 V |
| lowest VOUT, mismatch | at least 1.08 V | 1.1667 V | tt, 105 C, 1.62 V |
| highest VOUT, mismatch | at most 1.32 V | 1.2202 V | tt, -40 C, 1.98 V |
| load regulation, 1 to 50 mA | at most 20 mV | 3.79 mV | ss_cold |
| phase margin at 1 mA | at least 45 deg | 71.3 deg | ss_cold |
| phase margin at 50 mA | at least 45 deg | 56.8 deg | ff_hot |
| start-up to 1.08 V | at most 200 us | 225.0 us, missed | ss_cold, 50 mA |
| PTAT bias start-up to 90% | at most 200 us | 13.6 us | ss_cold |
| undershoot, 5 to 50 mA in 100 ns | at most 100 mV | 64.3 mV | ss_cold |
| VOUT error, whole regulator, tt | at most 120 mV | 5.4 mV | tt |
| VOUT error, whole regulator, corners | at most 120 mV | 74.8 mV | ss_cold |
| quiescent current at no load | at most 40 uA | 34.3 uA | tt |
| PTAT copy error | within 5% | -0.012% | ff_hot, 1.98 V |
| PTAT copy error, mismatch | within 5% | +0.71% | tt, 1.62 V |
| PSRR at 1 kHz, 1 mA (stretch) | at least 45 dB | 38.8 dB, missed | tt |
| temperature coefficient (stretch) | at most 150 ppm/C | 66.2 ppm/C | tt |

The project adds rows of its own on the regulator's benches at every corner (same run, extracted
core):

| Row | Limit | Worst | Where |
|---|---|---|---|
| PTAT current in the DC benches | at least 0.3 uA | 0.480 uA | ss_cold (biasstart) |
| VOUT per volt of VIN carried by the PTAT current, 1 kHz, 1 mA | at most 4 mV/V | 9.97 mV/V, missed | tt |
| phase margin at no load | at least 45 deg | 62.0 deg | ss_cold |
| phase margin at 0.1 mA | at least 45 deg | 63.8 deg | ss_cold |
| phase margin with a 1.2 kOhm load (1 mA) | at least 45 deg | 71.1 deg | ss_cold |
| phase margin with a 24 Ohm load (50 mA) | at least 45 deg | 58.8 deg | ff_hot |
| peak I(VIN) at start-up | at most 100 mA | 252.8 mA, missed | ff_hot, 50 mA |
| start-up until VOUT stays within 10 mV of its final value | at most 300 us | 437.8 us, missed | ss_cold, 50 mA |
| VOUT drift in the 50 us before the first load step | at most 2 mV | 4.55 mV, missed | ss_cold |
| peak VOUT after the 50 to 5 mA release | at most 1.32 V | 1.3263 V, missed | ss_cold |
| lowest VOUT, VIN stepped from 1.62 to 1.98 V and back in 1 us | at least 1.08 V | 1.0953 V | ff_hot, 50 mA |
| highest VOUT, VIN stepped from 1.62 to 1.98 V and back in 1 us | at most 1.32 V | 1.4275 V, missed | ss_cold, 50 mA |
| tester's Iq reading from DC operating points | within 10% | not measured | no value at ss_cold |

At tt the phase margin is 65.4 degrees at no load, 74.5 at 0.1 mA, 74.6 at 1 mA, 60.0 at 50 mA, 74.7
with 1.2 kOhm and 61.6 with 24 Ohm (same run). The iqreading bench reads +43.6% at tt and -5.2% at
ff_hot. At ss_cold the operating point that ngspice reaches in normal operation comes from its
transient fallback, which is not a DC solution of the circuit, so the bench gives no figure (design
notes, "Operating points from the transient fallback").

The current limit has rows of its own on the limit, short, limitloop and limitiq benches (same
run, extracted core, limit bias from the stand-in):

| Row | Limit | Worst | Where |
|---|---|---|---|
| load current at which VOUT has fallen 50 mV (threshold) | at least 65 mA | 77.7 mA | ss_cold, -40 C, 1.62 V |
| lowest load current once the limit has acted (fold floor) | at least 50 mA | 77.7 mA | ss_cold, -40 C, 1.62 V |
| mean I(VIN) in a 100 us board short of 5 mOhm | at most 150 mA | 121.4 mA | ff_hot, 50 mA |
| recovery into 1.08 to 1.32 V after the short | at most 200 us | 149.9 us | ss_cold, 1 mA |
| peak VOUT after the short is released | at most 1.32 V | 1.4417 V, missed | ss_cold, 1 mA |
| phase margin with the limit acting, board short | at least 45 deg | 86.1 deg | ff_hot |
| phase margin with the limit acting, 6 Ohm load | at least 45 deg | 85.6 deg | ff_hot |
| current of the limit at no load, its bias included | at most 3 uA | 1.55 uA | tt |

The threshold lies between 77.7 and 107.5 mA over the corners, VIN of 1.62 and 1.98 V and -40 to
105 C, and the short current between 90.6 and 121.4 mA.

The benches that simulate the drawn core set ngspice's `rshunt=1e15` (1 fA at 1 V from every node to
ground), without which dcreg at ff, -40 C and 1.62 V finds no DC operating point on the extracted
core (see the design notes). Every bench that seeks a DC operating point, the loop bench apart,
gives ssl, nb and fb of the regulating state at tt as nodesets, a hint for ngspice's search for the
operating point, and their current sinks (benches/sink.inc) let go below 1 V as an electronic load
does. In dcreg, loop, ptatcopy, psrr, limit, limitloop and iqreading some operating points converged
only through ngspice's transient fallback, as the run reports in its notes. The fallback is a
transient without a supply ramp, long enough for the regulator to start (300 us to 1 ms), and dcreg
and topdc leave out the first point of their sweeps, which no Newton iteration has refined.

The project adds four rows of its own on the test-mode bench, which runs test_ctrl through d_cosim
in the loop at tt (same run, extracted core):

| Row | Limit | Figure |
|---|---|---|
| peak VOUT after leaving the quiescent-current mode | at most 1.32 V | 1.2009 V |
| VOUT change after a TEN reset from the PTAT mode at 50 mA | at most 10 mV | 8.74 mV |
| tester's Iq reading against the no-load I(VIN) | within 10% | +9.0% |
| wrong TDO and mode-line levels, extra TCK edges included | 0 | 0 |

The model, the controller and its flow (same run, the model against the extracted cells, the logic
rows on the RTL, the flow on the routed controller):

| Row | Limit | Worst |
|---|---|---|
| Verilog-A model against the transistors, -40 to 105 C at 1 mA | at most 5 mV | 4.175 mV (ss_cold) |
| failed checks of the self-checking testbench | 0 | 0 of 11653 |
| unknown outputs after reset, in Icarus | 0 | 0 of 1158 |
| setup slack, slow and fast corners, 5% derate | at least 0 ns | 13.05 and 13.93 ns |
| hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.66 and 0.22 ns |
| route violations | 0 | 0 |

The model is described in the Behavioural model document, and its records (VOUT in 5 C steps, the
R_FB trim) are in the Model records. The controller, its testbenches and its flow are described in
the test_ctrl document, and the datasheet gives the tester procedure.

The project adds four rows for the application with TEN, TCK and TDI left open (bench tenopen, at
every corner and DVDD of 1.08 and 1.32 V, DVDD rising 20 us after VIN, test_ctrl in the loop, same
run, extracted core):

| Row | Limit | Worst |
|---|---|---|
| highest level of the open pins | at most 0.3 V | 0.52 mV (ff_hot, 1.32 V) |
| highest level of TDO and the mode lines | at most 0.1 V | 12.7 uV (ff_hot, 1.08 V) |
| lowest VOUT from 250 to 300 us, 1 mA | at least 1.08 V | 1.1417 V (ss_cold, 1.08 V) |
| highest VOUT from 250 to 300 us, 1 mA | at most 1.32 V | 1.2054 V (tt, 1.08 V) |

The crossings of transistor and rhigh corners are a second configuration,
`signoff/crossings.toml` (`make crossings`), which CI runs on the same extracted cells. In the same
run it ends in SIGNOFF PASS:

| Row | Limit | Worst | Where |
|---|---|---|---|
| lowest VOUT, 1 to 50 mA | at least 1.08 V | 1.0807 V | ff_highres (ff, wcs rhigh), 105 C, 1.62 V |
| highest VOUT, 1 to 50 mA | at most 1.32 V | 1.3176 V | ss_lowres (ss, bcs rhigh), 105 C, 1.98 V |
| PTAT current, 1 to 50 mA | at least 0.3 uA | 0.493 uA | tt_highres (tt, wcs rhigh), -40 C, 1.62 V |
| PTAT bias start-up to 90% | at most 200 us | 12.5 us | ss_lowres, 1.62 V |
| PTAT current in the DC points of biasstart | at least 0.3 uA | 0.740 uA | tt_highres, 1.62 V |
| phase margin at 1 mA | at least 45 deg | 70.7 deg | ss_lowres (ss, bcs rhigh and rppd), -40 C, 1.62 V |
| phase margin at 50 mA | at least 45 deg | 53.9 deg | ff_highres (ff, wcs rhigh and rppd), 105 C, 1.98 V |

VOUT stays inside the window at every crossing, with 0.7 mV to spare at the low edge and 2.4 mV at
the high edge. The loop rows run at ss_lowres and ff_highres, the crossings of slow and cold and of
fast and hot transistors against the opposite passives.

`make montecarlo` (200 fixed-seed samples at VIN 1.62 V and -40, 27 and 105 C, loads of 1 to 50 mA,
extracted core with its wiring capacitance lumped, run on the circuits and benches of 30403a6, whose
adaptive-zero switches were 4 um wide and whose dcreg had an ideal sink) finds every die inside 1.08
to 1.32 V at every temperature. VOUT lies within 1.1618 and 1.2279 V, with a sigma of 9.9 to
11.0 mV, and the whole record is the Monte Carlo record of VOUT (doc/montecarlo.rst, written by that
target).

![VOUT and load current at tt](doc/transient_tt.png)

The plot is the transient bench at tt (`make plots` of an earlier revision, extracted core): a
10 us VIN ramp, start-up under a 5 mA load, and a 45 mA step with 100 ns edges at 500 us and
600 us.

The VOUT error of the two whole-regulator rows is the larger of two figures. The first is the
largest departure from 1.20 V from 50 us after VOUT first reaches 1.08 V, leaving out 50 us after
each load-step edge. The second is the start-up overshoot above 1.20 V between that first crossing
and the first load step.

Every cell of the regulator in the benches carries the junction areas, perimeters and wiring
capacitance of its own extraction.

## Use

Two commands set everything up and run on a fresh machine with the tools below:

    make sim     # the whole regulator at typical: start-up and load steps, plot in build/transient_tt.png
    make test    # the measurement tests

`make layout` draws ldo_core into build/gds/ldo_core.gds (Magic, with KLayout's Python module for
the resistor layers), `make pex` extracts it and merges its fingers into build/pex/ldo_core.spice,
the netlist that every regulator bench simulates, and `signoff run signoff/ldo_core.toml` checks it (DRC, LVS, extraction, one
simulated row and the own LU.b and wide-metal rules). `make picture` renews doc/ldo_core_layout.png.
`make model` compiles the Verilog-A model with OpenVAF, and `make model-records` writes
doc/model_records.rst. `make logic` runs the controller's testbenches in Icarus and `make flow` the
stock OpenROAD flow on it. `make plots` renews the datasheet's plots.
`make signoff` runs the whole sign-off and `bash .ci/run` is what CI runs. The project needs
ngspice 45, xschem, Icarus Verilog, Magic, netgen, KLayout, OpenVAF, Yosys, OpenROAD with ORFS in
`$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv (the
Python packages come from `requirements.txt`), and `signoff`, the project's sign-off tool. Only a
last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf schematics |
| spice | hand-written SPICE levels above the leaves |
| rtl | test_ctrl |
| model | the Verilog-A model and its deck |
| flow | the OpenROAD flow script of test_ctrl, its configuration and constraints |
| layout | the Magic scripts of ldo_core, the drawn leaves (with their shared procs, layout/procs.tcl) and the analog top, the resistor-layer fix, the finger merge of its extraction and the picture script |
| benches | ngspice decks, one per bench of the configuration, and their shared parts |
| meas | Python measurements that the benches' post steps run, the Monte Carlo, capacitor and model records, and the datasheet plots |
| tests | tests of the measurements, the layout rules and the finger merge, the controller's testbenches, planted faults |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, macro pins, design review, design notes, model, controller and Monte Carlo records |

## Core layout

layout/ldo_core.tcl places the kit's generated devices in rows and joins them with typed wires:
each pin rises on stacked vias to a Metal4 drop, the drop meets a Metal5 track of its net in the
channel above or below the row, and a Metal4 spine at the left joins the tracks of a net that meets
several channels. Every size is typed once at the top of the script, and the placement follows from
the sizes.

The three bottom rows hold the multiplier as a common-centroid array of 200/4 um units, each row
mirrored about its middle: M1 in the middle, the eight M2 units around it, and MREF and MCOPY split
into two 100/4 um halves each, one on either side of the middle row with MREF outermost. The outer
rows hold dummies of the same halves in the same places, two-finger dummies close every row, and
MDET lies as two units beside the outer rows. The NMOS cascodes lie beside the devices they serve:
MDETC after the lower MDET unit, MCAS after the upper one, MREFC and MCOPYC at the end of the middle
row. The three rows sit at one pitch, padded in the channel below the shorter step, so that the
channels' heights do not move M2's centroid off M1's. The fourth row holds K_N (four M_N4 units of
M_NA's 18 fingers, with M_NA in the middle and two-finger dummies at the ends), the start-up devices,
the clamps, and the pass-current sense and switch drivers of the adaptive zero. The fifth row holds
M_PD, the soft-start switches and timer, the second stage, the rate-limit transistors and K_P: 53
units of one 4/4 um finger, the five M_P3 units placed symmetrically among the 48 M_P4 units, with
one-finger dummies at the ends. The sixth row holds R_RLD, C_SS, C_T, CKICK and the PMOS bias mirror
with its cascodes and MCB. The top row holds C_RL and C_C, then the adaptive-zero string beside C_C
(R_Z, R_ZB, the M_Z2 switch, R_ZC, the M_Z1 switch), R_G, R_SS, the interdigitated R_FB and R_REF
row, and the degeneration strings in two pairs, RD1 with RD2 and RB with RCOPY. The four units of
each string of a pair alternate in the order ABBAABBA between two rhigh dummies of the same size
tied to vss.

Every matched group is measured on the GDS by `python3 -m meas.rules --matched`, which finds each
member by the instance names that Magic writes (the script names the units after the schematic)
and prints the distance between the two members' area-weighted centroids.

| Group | Centroid offset (um) |
|---|---|
| M1 against M2A to M2H | 0 |
| M_NA against M_N4, M_P3 against M_P4 | 0 |
| R_FB against R_REF | 0 |
| RD1 against RD2, RB against RCOPY | 0 |
| MREF against MCOPY | 0 |

| Figure | Value |
|---|---|
| bounding box | 782.5 x 467.2 um (0.3656 mm2) |
| wiring capacitance | 22.4 pF in all, largest on n1 (2.98 pF, 1.57 pF of it to VSS) |
| DRC, LVS | no violation, circuits match, 9 ports |
| LU.b, wide-metal spacing | 0 and 0 (worst distance to a substrate tie 5.44 um) |
| matched groups, largest centroid offset | 0 um |
| core_bias, extracted | 0.934 uA (tt), 0.493 uA (ss_cold), 1.921 uA (ff_hot) |

The figures are from `signoff run signoff/ldo_core.toml` in the CI run of 55a29ee.

Capacitance of the shielded nets in the extraction (build/extracted/ldo_core.spice), vin apart:

| Net | To vss | Largest others |
|---|---|---|
| ssl | 27.9 fF | cmp 18.1 fF (M_P4's own gate and drain), iref 1.8 fF, sst 1.0 fF |
| iref | 8.8 fF | ssl 1.8 fF, g2 0.3 fF, sst 0.3 fF |
| ibias | 5.3 fF | mrefd 7.5 fF and ncas 5.2 fF (MREFC's own terminals) |
| p | 33.5 fF | net1, net5, net6 and mpbs 4.3 to 4.9 fF each (cascode sources beside the gates) |
| q | 21.2 fF | ncas 7.4 fF, m2d 7.3 fF (MCAS's own terminals) |

In each routing channel the tracks of the nets that swing with the loop (gate, drv, zc, z1, z2, zd,
g1, g2, g1b, g2b, sense, rate, vout) lie on the row side, the quiet nets on the other, with a vss
track between them, and the Metal4 spines at the left follow the same order (see the design notes on
the oscillation at ff_hot that this cured).

The high-impedance nets of the reference (ssl, iref, ibias, and ptat_gen's p and q) are shielded by
vin. They lie in the middle of their channels with a vin track on either side and between each two
of them, over a vin plate on Metal3 that runs their whole length. Their spines are on Metal3, nearest
the core, with a vin screen on Metal3 between each two, a vin plate on Metal2 below and a vin cover on
Metal4 above, which the other nets' tracks cross. C_SS has a slotted vin plate on Metal4 under its
bottom plate. The rest of their capacitance to ground-referenced nets is in the devices and their
short drops.

| Change | Edit in layout/ldo_core.tcl |
|---|---|
| transistor size | its `{W L fingers}` entry in `mos` (total W, as in the schematic) |
| mirror ratio | the total W and fingers in `mos`; `mirror` draws units of the fingers that both devices share, the reference's units placed symmetrically among the copy's |
| device split over rows | `[part KEY n]` as the key of each of its n instances |
| R_FB or R_REF units | `fbunits` or `refunits` (R_RC and R_DET: `rcunits`, `detunits`), with the same units in the schematic |
| resistor stripe | its `{w l stripes}` entry in `res` (l per stripe, stripes = b + 1) |
| MIM capacitor | its side in `cap` |
| added transistor | its size in `mos` and a `transistor NAME MODEL KEY drain gate source body` line in a row of `plan` |
| high-impedance net to shield | its name in `shielded` |
| matched pair of resistor strings | an `interleave KEY UNITS {NAME FROM TO} {NAME FROM TO}` line (an even number of units) |
| device beside the multiplier's middle units | an entry in the outer list of the middle row's `array` line, and `dummy` entries of the same key in the outer rows |

The widest row sets the width of the cell, and the tallest device of a row its height, so a device
that grows is moved to a row with room of the same height.
After an edit, `make netlists layout` and `signoff run signoff/ldo_core.toml` must show DRC and LVS
passing, since LVS holds the layout to the schematics.

layout/test_mux.tcl, layout/level_shifter.tcl and layout/pin_pulldown.tcl draw the three leaves the
same way, with the procs of layout/procs.tcl: one row of test_mux's five devices; the level
shifter in three rows, the latch's two halves in mirror order (M3, M4, M6, M5) in the middle
one; and the single pull-down. `make layout` builds them, and the regulator benches simulate
their extraction by signoff. Bounding boxes, from `make layout` and `signoff run
signoff/CELL.toml` of this revision (DRC and LVS clean; LU.b worst 0.8 um by `python3 -m
meas.rules`): test_mux 27.9 x 16.7 um, level_shifter 51.7 x 38.1 um, pin_pulldown 10.9 x 6.2 um.

layout/pass_array.tcl draws pass_array in five rows of shared-diffusion fingers, each row one kit
device of 100 fingers of 10/0.45 um (five units) in its own nwell ring. The middle row has two
more, the sense slice, which is the pair of fingers around the one drain column that is joined to
sense. It lies at the centroid of the array with fifty pass fingers on each side, and like every
pass pair its two fingers face opposite ways, so it shares the gradients, gate bar and
surroundings of the pass fingers and none of the row ends. Each row has the vin straps over one
half and the vout straps over the other, swapped from row to row so that the facing halves of
two rows share one band of Metal3 to TopMetal1 joined by via arrays, 11.08 um wide (5.54 um at
the two outer edges). The vout bands also rise onto TopMetal2. vin leaves on a TopMetal1 pin and
vout on a TopMetal2 pin, both 12 x 63.6 um along the right side, and gate (Metal1) and sense
(Metal2) are narrow pins at the left. The cell is 104.2 x 63.6 um (`make layout`, picture in
doc/pass_array_layout.png with the top metals hidden). `signoff run signoff/pass_array.toml` of
this revision finds no DRC error, matches 27 devices and 4 ports, finds no LU.b or wide-metal
violation and needs 1.249 V of source-gate voltage for 50 mA at ss_cold with VIN at 1.62 V
(1.161 V at tt, 1.064 V at ff_hot), against 1.47 V. Its straps bench (`python3 -m meas.straps
build/gds/pass_array.gds`) estimates the straps alone at 33.2 mOhm from the vin pin to the
sources and 26.7 mOhm from the drains to the vout pin at typical sheet resistance (46.5 and
43.2 mOhm at maximum), a drop of 3.0 mV at 50 mA and 9.0 mV at the 150 mA of a short (4.5 and
13.5 mV at maximum), with the pins joined along their outer edge. At 150 mA no stripe, pin or via
level carries more than 36% of the kit's limit for 105 C. The metal figures are at room
temperature and rise by about 30% at 105 C. The regulator benches simulate the array's extraction
with its fingers merged (`make pex`), and its sense port joins the current limit in the top level.

layout/gavrefless_ldo.tcl draws the analog top. It reads the blocks' GDS as subcells, takes their
sizes and port places from them, and joins the ports with typed Metal4 and Metal5 wires. The core
sits at the left, and its ports leave along their own tracks to seven Metal4 columns at its right
(icopy, vin, iq, iqb, vss, gate and vout, the quiet nets nearest the core and vss between them and
the two nets that swing with the loop). Further right, along the bottom, lie the current limit and
the pass array, whose gate pin is level with the core's gate port. ilimit is mirrored, so that its
sense and vout ports face the pass array across a 4 um gap and its gate, vin and limbias ports face
the columns. Its vss goes straight down to the vss pin, and sense drops to the pass array's sense
pin on Metal4 and Metal2, with two vias at each level for the 0.6 mA that the slice carries in a
short. Its vout reference has a Metal5 wire of its own from the vout tab, so that its current
stays off the core's sense wire. limbias rises beside the limit to a Metal5 pin at the right edge,
which stays until ldo_core provides the bias sink. test_mux, the two level shifters and the three
pull-downs are stacked above them, with the signal pins at the right edge. Where a quiet wire would run within 3 um of the gate or vout wire, a vss
wire lies between them, and the join of ibias and iref at the left of the core is kept from the
core's noisy spines by a vin wire, since both nets are referred to vin. The vin and vout pins (TopMetal1 and TopMetal2, 8 x 63.6 um, one
above the other at the right edge) abut the pass array's own pins, so 150 mA crosses 63.6 um of
metal at 2.4 mA/um, 16% and 15% of the kit's limits for 105 C. The vss pin runs along the bottom
on TopMetal1. The core senses VOUT at the outer edge of the vout pin, through a TopMetal2 tab and a
Metal5 and Metal4 wire that carries no load current, so the loop corrects the strap drop. The
straps bench of `signoff run signoff/gavrefless_ldo_top.toml` (`python3 -m meas.straps
build/gds/gavrefless_ldo.gds --block pass_array`, straps alone) gives a drop from the vin pin to the
vout pin of 3.0 mV at 50 mA and 9.0 mV at 150 mA at typical sheet resistance (4.5 and 13.5 mV at
maximum). The same run finds the cell 1138.3 x 469.2 um (0.534 mm2) with no DRC error, the circuits
and 11 ports matched, no LU.b or wide-metal violation (worst distance to
a substrate tie 7.26 um), and VOUT from 1 to 50 mA through the package between 1.1454 V (ff_hot,
50 mA) and 1.2767 V (ss_cold, 1 mA) on the extracted top with its fingers merged (bench topdc,
with the limbias stand-in of the regulator benches). `make layout` also writes the abstract, build/lef/gavrefless_ldo.lef,
which that run checks. The picture is doc/gavrefless_ldo_layout.png, with the top metals hidden.

![gavrefless_ldo layout](doc/gavrefless_ldo_layout.png)
