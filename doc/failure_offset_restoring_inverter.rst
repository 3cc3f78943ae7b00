Offset spread doubled by a shorter restoring inverter
=====================================================

Seen in the comparator_offset testbench (40 fixed-seed samples at tt,
`signoff sim`, schematic) while the comparator's output node was being
lightened. With the first restoring inverter at half its length the offset
sigma rose from 6.7 to 10.2 nA and the 3-sigma range reached -47 nA,
against the 30 nA limit.

Cause. The restoring inverter's threshold mismatch moves the level of out
at which the decision is taken. Through the dead zone the clamp pair's
currents depend exponentially on that level, so each millivolt of
threshold error became about 0.2 nA of input offset with the pair carrying
3.5 nA at E.

Fix. Mn and Mp are four times longer (L=0.6 and 1.4), so the pair carries
about 1 nA at E and the restoring inverter's error reaches the input four
times weaker. The offset became -16.5 to +10.5 nA at 3 sigma (sigma
4.5 nA), and the clamp loop gained margin, because the long devices load out
less in weak inversion.
