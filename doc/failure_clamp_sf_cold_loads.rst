Referenced output clamp: comparator stalled at sf_cold
======================================================

Seen in the clamp_threshold testbench at sf_cold (schematic, output clamp
alone): the shunt never reached 10 uA on the ramp to 5.2 V. The
comparator's input pair had 17 mV across it, so its tail current no longer
depended on the tap.

Cause. The comparator compares the divider's tap with RREF_P at 1.2 V. Its
NMOS pair runs from VDD through a PMOS mirror load, and at sf (slow NMOS,
fast PMOS) with 1.62 V and -40 C a regular-Vt load's Vsg and the pair's
Vgs above a 1.2 V input left no room between them.

Fix. The loads are pfet_01v8_lvt (1/2), and the shunt's gate driver is an
lvt PMOS matched to them at half their width. Its source goes through a
regular-Vt PMOS enable switch, so that its lvt leakage is cut in
shutdown. The threshold then lay between 4.658 and 4.665 V at the five
locked corners, and over 40 mismatch samples at tt its 3-sigma range was
4.552 to 4.771 V (clamp_threshold, schematic).

A second point came up on the way. A speed-up capacitor from the divider's
top to the tap of 5.1 fF made the tap overshoot by 9% of a step at
ss_cold. It is 3.9 fF, below the value that matches the divider's ratio,
and the response to a step from 4.3 to 5.0 V is 67 to 105 ns.
