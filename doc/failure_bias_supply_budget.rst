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

Fix. None in the layout, which matches the schematic. The budget line in
the korlin-boost architecture (section Budgets) and the replica's current
have to be brought back together in the circuit. The whole pump still
draws 20.7 uA at tt with no load (regulation, signoff sim on a copy of the
main configuration, four extracted leaves), against the specification's
40 uA. The row stands in signoff/pending until then.
