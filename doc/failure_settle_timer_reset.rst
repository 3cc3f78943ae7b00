Settle timer left reset with three stages set
=============================================

Seen in a deck of the settle timer alone at tt (schematic). The first
version was a ripple counter whose second to fourth stages were clocked by
the inverted output of the stage before. At the release of reset they read
1, 1 and 1 at once, and the output passed BIAS_OK with no count at all. In
the whole pump at fs_hot the pump started 100 ns after EN.

Cause. The toggle flip-flop resets only its slave through the NOR gates.
With its clock high at the release, the slave is transparent and copies the
master, whose feedback holds the opposite level, so Q goes high. In the
clock driver the same flip-flop is always clocked by the gated clock, which
is low while EN is low.

Fix. The timer is a synchronous counter on the gated clock, with the toggle
enables decoded from the lower stages, and it stops once its fourth stage
is set. The same deck then counted eight edges and passed BIAS_OK 370 ns
after EN at tt, ss_cold and ff_hot.
