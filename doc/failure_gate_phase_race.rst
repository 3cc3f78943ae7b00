Pump stall at sf_cold: gate phases racing their kicked nodes
============================================================

Seen at sf, 1.62 V, -40 C with resistors and capacitors low (sf_cold,
schematic). In the start-up bench VOUT stopped at 2.70 V from 3 us on and
TRIP never rose, and the regulation bench at 5 uA gave 2.61 V. The open-loop
pump bench (``pump_open``, sf_cold) reached 2.61 V at 5.2 us and never
crossed 3.2 V, while V1 sat near 1.8 V instead of about 3 V and dipped to
1.0 V at every edge.

Cause. Each shifter input of the pump stage is a kicked node, restored to GL
by a small NMOS whose gate is the kicked node of the other polarity (KA
restores KAB and the other way round). The clock driver made G1B with a
NAND and G1 from G1B with an inverter, so G1B rose while G1 was still high.
KA was then still up, its restorer held KAB at GL through the first part of
the G1B edge, and KAB kicked to only 0.85 V instead of 1.35 V. At sf the
NAND's PMOS is fast and the inverter's NMOS slow, which widens that overlap.
With 0.85 V on its gate the HA pull-down barely conducted, so the PMOS
switch gate came back to OUT 5 to 8 ns late, after its flying node had
already fallen. Every transfer was then partly undone through the still
conducting switch, which is the V1 dip, and the lower stage never lifted V1.

Fix. Each gate phase and its complement now come from a pair of
cross-coupled NAND gates (``clock_driver_gate_pair``) that lets either
output rise only after the other has fallen, so every kick lands on a node
whose restorer is already off. In ``pump_open`` at sf_cold KAB then reaches
1.35 V and the switch gate is back at OUT before the capacitor phase falls.

With this change, and with the 0.61 pF flying capacitors and the switch and
shifter sizes given in "Pump weak near 3.3 V: switch gates fed from the
pumped outputs", the same benches at sf_cold gave
(schematic): start-up 2.64 us to 3.12 V, the regulated mean at 5 uA
3.10 V with 79 mV of ripple, and in ``pump_open`` 3.2 V after 2.76 us and
3.74 V at 5.2 us.
