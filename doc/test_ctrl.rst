test_ctrl
=========

test_ctrl is the test-mode controller of gavrefless_ldo (rtl/test_ctrl.sv), a block of 16
registers on DVDD. It is held in reset while TEN is low. Once TEN is high, it shifts eight bits
from TDI into its key register, MSB first, on the rising edges of TCK. If they match the key
(8'hB2), TDO goes high and the next two bits choose the mode: 00 and 11 normal, 01 quiescent
current, 10 PTAT copy. A wrong key keeps the controller locked until TEN falls. Every later TCK
edge is ignored until TEN falls.

============ ========= =========================================================
Port         Direction Function
============ ========= =========================================================
ten          input     reset while low, pulled down inside the macro
tck          input     test clock, 10 MHz at most, pulled down inside the macro
tdi          input     key and mode, sampled on rising tck, pulled down inside
tdo          output    high while unlocked
iq_mode      output    quiescent-current mode, registered
ptat_mode    output    PTAT-copy mode, registered
============ ========= =========================================================

The mode lines are one-hot and both are low in reset. They reach the analog part through the
level shifters.

Pin pull-downs
--------------

TEN, TCK and TDI must have a defined level in the application, where no tester drives them. The leaf
xschem/pin_pulldown.sch holds a pin low with a 0.15/5 um sg13_lv NMOS whose gate is on DVDD, and the
top level (spice/gavrefless_ldo.spice) places one on each of the three pins. A low TEN holds the
controller in reset, and low TCK and TDI keep the input gates out of their crossover current, which
reaches some 47 uA from DVDD at ff and 105 C for an input left near mid-rail (a DC sweep of one
sg13g2_inv_1 input, run by hand). The device is sg13_lv, like the controller's cells and the
shifters' low side, because DVDD never exceeds 1.32 V, even while VIN is absent. With TEN driven to
DVDD it draws 2.3 to 8.0 uA over tt, ss and ff, DVDD of 1.08 to 1.32 V and -40 to 105 C (a DC sweep
of the device alone, run by hand), so a tester pin with 50 Ohm of source impedance loses less than 1
mV. While DVDD is absent the pull-down is off, and so is the controller.

Verification
------------

``make logic`` runs both testbenches in Icarus (tests/logic/run.sh), and the command bench
``logic`` of signoff/gavrefless_ldo.toml runs the same script.

The self-checking testbench (tests/logic/test_ctrl_tb.sv) drives the pins as a tester does, at
10 MHz, with TDI changed on the falling edge of TCK and disturbed while TCK is high. A reference
model of the sequence gives the expected TDO and mode lines before and after every TCK edge. The
module tests/logic/tester_view.sv stands for what the tester sees of the analog part: the pass
gate is off in the quiescent-current mode, and TEST carries the PTAT copy (0.942 uA) in the PTAT
mode and nothing otherwise. The testbench covers the following cases:

- TCK and TDI running while TEN is low,
- the key with every mode, followed by 64 more TCK edges that carry the key and other modes,
- the eight keys that are one bit off, and 8'h00, 8'hFF, the inverted key, the key sent LSB first
  and the key shifted by one bit, each followed by mode bits and the right key,
- TEN falling after every bit count from 0 to 10, and in the middle of a TCK pulse,
- a return to normal operation and a fresh unlock after every TEN reset,
- 300 random sequences from a fixed seed, about half of them starting with the key or with a
  key one bit off.

It prints ``failures = N``.

The reset test (tests/logic/test_ctrl_reset_tb.sv) counts X and Z on tdo, iq_mode and ptat_mode
and prints ``unknown_outputs = N``. It runs two controllers side by side. The TEN pin of the first
is driven by the tester. The TEN pin of the second carries a pull-down and is released to it at
power-up and again after the tester has taken it into every mode and into the middle of the key.
TCK and TDI are also left floating or unknown while TEN is low.

The pull-down in that test is the testbench's own. The transistor-level pull-downs are covered by
the bench tenopen, which starts the regulator with TEN, TCK and TDI left open, DVDD rising 20 us
after VIN and test_ctrl in the loop through d_cosim, at every corner and at DVDD of 1.08 and 1.32 V.
In ``signoff sim`` of this revision the open pins stay below 0.51 mV, the mode lines and TDO below
10 uV, and VOUT lies within 1.149 to 1.257 V from 250 to 300 us (extracted core).

====================== ====== ==============================================
Figure                 Result Run
====================== ====== ==============================================
logic.failures         0      11653 checks, ``signoff sim`` of ``logic``
logic.unknown_outputs  0      1158 checks, ``signoff sim`` of ``logic``
====================== ====== ==============================================

The figures are from the RTL of this revision. The fault key_last_bit_ignored
(tests/faults/key_last_bit_ignored.patch) compares only the seven stored key bits, and the
testbench reports 310 failures on it, all from the keys that differ in the last bit.

Implementation
--------------

``make flow`` runs flow/run.sh, which takes test_ctrl through the stock OpenROAD flow of the kit
(ORFS in ``$FLOW_HOME``, platform ihp-sg13g2) in build/flow, and then times the routed block with
OpenSTA on each Liberty corner alone. The command bench ``flow`` runs the same script.

The constraints (flow/test_ctrl.sdc) clock TCK at 50 ns, twice the fastest tester clock. TDI and
TEN are timed from the falling edge of TCK, on which the tester moves them, with 0 to 10 ns of
input delay. The outputs have 10 ns of output delay and 50 fF of load. The clock uncertainty is
0.5 ns for setup and 0.1 ns for hold, and every delay is derated by 5% (0.95 early, 1.05 late) in
the flow and in the timing of the results. The parasitics are OpenRCX's extraction of the routed
layout.

The flow repairs at both corners (CORNERS = slow fast). Its tracks are laid on the cell grid
(flow/tracks.tcl), the routing layers are adjusted by 0.3 (flow/fastroute.tcl), the clock tree
keeps to the fanout limit of 8, and no decap cells are used as fill.

===================================== ============
Figure                                Result
===================================== ============
setup slack, slow (1.08 V, 125 C)     13.05 ns
hold slack, slow                      0.66 ns
setup slack, fast (1.32 V, -40 C)     13.93 ns
hold slack, fast                      0.22 ns
router violations                     0
standard cells                        90 (16 registers), 1760 um2
die                                   98.8 x 98.8 um
===================================== ============

The figures are from ``bash flow/run.sh`` of this revision (routed layout).
