Output clamp threshold low at fs_hot in DC
==========================================

Seen in the output_clamp testbench, a DC sweep of the clamp alone
(`signoff sim`, schematic, with and without 40 mismatch samples). At
fs_hot the clamp draws 796 nA at VOUT = 3.53 V and 1.69 mA at 4.5 V,
against 2.7 nA and 8.6 uA at ff_hot and 0.06 nA and 2.1 uA at tt. Over 40
samples at fs_hot it draws 465 to 1141 nA at 3.53 V. Its DC threshold at
fs_hot therefore lies near 3.5 V instead of the 4.2 V of ff_hot.

Cause. The threshold rests on the ratio of the stack's leakage to the
off current of the GATE sink. At fs the stack's PMOS are fast and the
sink's NMOS slow, so GATE reaches the shunt's threshold at a lower VOUT.
In a burst the shunt stays off, because GATE charges its 200 um2 hold
device with picoamps to nanoamps: the open-sense run at fs_hot reads
4.916 V at 6.6 us and peaks at 4.931 V at 10.0 us (`signoff run`). Over a
burst of milliseconds GATE would reach its DC level, and the shunt would
then load the regulated output with its DC current, 48 nA at 3.3 V and
161 nA at 3.4 V (the same DC sweep read at those points, fs_hot), which
the loop can carry. Regulation over such a burst is not simulated.

Fix. The leakage-ratio clamp is gone. The output clamp now compares a
switched res_xhigh_po divider of VOUT (27 units, tapped 7 units up) with
the bandgap's 1.2 V on RREF_P, which only a MOS gate senses, and drives a
5 V NMOS shunt from that comparator. Its threshold is set by the unit
count and the bandgap voltage, 4.66 V at every corner, and its shunt draws
under 1 nA at 4.3 V (clamp_threshold bench, schematic). The page "Referenced
output clamp: comparator stalled at sf_cold" describes the one failure met
while it was designed.

Before that, the open-sense peak over 40 mismatch samples at fs_hot was
run as a record outside CI (``make open-mismatch``): 4.908 to 4.926 V
against 5.0 V, on the leakage-ratio clamp (see the page "Open-sense peak
over mismatch").
