TRIP high for 100 ns after BIAS_OK
==================================

Seen in the start-up bench at tt (schematic): the first trip came at
VOUT = 0.70 V, 40 ns after BIAS_OK rose, and TRIP stayed high for 100 ns.

Cause. In shutdown VCP rests at VDD and VCN at VSS, so every cascode of
the amplifier and of the restoring inverter is off and their outputs float.
After enable VCP came down on its 0.65 uA source through about 140 fF of
cascode gates, which took 150 ns, while BIAS_OK rose after 45 ns. Until then
the amplifier's PMOS half was off, its output sat low with IN below E, and
the restoring inverter read that as a trip.

Fix. The start-up kick of the comparator bias (while st is high) now also
holds VCP low and VCN high, through minimum devices in series with the
enable. Every cascode is on from the first nanoseconds, and when st falls
the replicas settle from that side through their diodes. The next start-up
run at tt gave the first trip at VOUT = 3.328 V.

Second occurrence. Once the bias lines had their 0.5 pF of decoupling
(see the note on TRIP chatter), the same bench read the first trip at
0.74 V (tt), 0.51 V (ss_cold) and 0.97 V (ff_hot). The kick now ties IN to
the amplifier output through the clamp pair, and the starved amplifier
needs about 90 ns at tt to bring IN and its 98 fF from 0 V to E, while
BIAS_OK rose 55 ns after EN. The kick devices were widened so that the
decoupled lines move in a few nanoseconds, and BIAS_OK now passes through
a delay that charges 0.14 pF from a copy of the bias current, so that it
tracks the amplifier's slew. In a debug run of the same deck at tt BIAS_OK
rose 134 ns after EN and TRIP stayed low.
