Comparator bias over its supply budget
======================================

After the comparator's input pair went to three times its width (pfet_01v8_lvt
w=3 l=4 against nfet_01v8 w=1.26 l=4) and the cascode replicas to twice the
multiplier current, the bias_supply row of signoff/comparator_bias.toml gave
6.594 uA at tt against its 5 uA budget line. The drawn leaf and the
schematic give the same figure (``signoff run signoff/comparator_bias.toml``
on the extracted leaf, and ``signoff sim`` of the bias_supply bench on a
copy of that configuration without its layout, both 6.594 uA). The drawn
leaf was 3.82 uA before the change.

Cause. The replica that sets E is an exact copy of the amplifier with its
input tied to its output, so it carries the amplifier's current at its
switching point. Drain currents read 1.4 us after enable in a hand run of
the same bench on the schematic at tt (6.77 uA in all at that instant) give 3.71 uA in the replica's input
PMOS (Me_ip), 0.68 uA in Mcn_s and 0.61 uA in the VCP replica, against
0.51 uA in each multiplier branch and 0.53 uA in the BIAS_OK copy. The
amplifier replica alone is more than half of the total.

Fix. The amplifier replica is now a third of the amplifier (PMOS W=1,
NMOS W=0.42, cascodes W=0.67, every length kept), so it sits at the same
threshold on a third of the current. The bias cell then drew 4.14 uA at tt
(bias_startup, `signoff sim`, schematic), the offset stayed at -17.1 to
+10.4 nA at 3 sigma, and the clamp_range testbench gave no wrong step at
the five locked corners. The drawn cell follows the schematic (its own
`signoff run`, DRC and LVS clean).
