Comparator decision reversed at a large input current
=====================================================

Seen in the clamp_range testbench (schematic, `signoff sim` one corner at a
time), which steps the net input current from -3.0 to +2.5 uA and reads
TRIP at the end of each 400 ns step. At tt, ff_hot and fs_hot every step
had the right polarity. At ss_cold TRIP was high for every sink from
-2.0 uA down and low for every source from +2.0 uA up (8 wrong steps). At
sf_cold it was wrong from -1.5 uA down and from +2.24 uA up (9 steps), and
at the crossing ss, 1.62 V, -40 C with low resistors and capacitors from
-2.0 uA down and from +2.24 uA up (7 steps).

Cause. The clamp pair returns the input current into out, which is also the
amplifier output. At a large sink Mp must draw the whole current from out,
and the amplifier's cascoded pull-up is limited by VCP to less than that at
the slow cold corners, so out falls instead of rising (IN 0.23 V, out
0.24 V at -3.0 uA, sf_cold). The restoring inverter then reads out as a
high input, and TRIP asserts. A large source current does the same through
Mn and the cascoded pull-down (IN 1.04 V, out 0.92 V at +2.5 uA, sf_cold).
The reversal at sf_cold starts at a sink of 1.5 uA. The open-sense testbench,
whose reference is doubled to 2 uA, shows it in the whole pump at sf_cold:
IN sat at 0.43 V and TRIP at 1.62 V from 0.5 us to the end, so the pump
stopped with VOUT at 0.70 V and the output clamp was never tested there.

Fix. The amplifier's input pair and its replica in the bias cell are three
times wider (PMOS W=3, NMOS W=1.26, both L=4), so the amplifier sources
3 uA with IN only 0.17 V under E at sf_cold. To keep the clamp loop's
margin the input MIM capacitor grew from 50 fF to 200 fF, and the output
node was lightened (cascodes W=2 L=0.5, restoring inverter at half its L),
which also cut the delay. With the change the clamp_range testbench gave no
wrong step at any of the five locked corners (`signoff sim`, schematic);
IN stayed between 0.55 and 1.18 V. The clamp_polarity row holds the case.
