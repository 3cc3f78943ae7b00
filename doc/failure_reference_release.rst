Reference not settled at the comparator's release
=================================================

Seen in the trip_point testbench, which runs the settle timer and reads
the mirror's output current at the release (BIAS_SETTLED) against its
value at the end of the run. With the mirror's enable and its kick, and
the timer counting eight edges, the reference at the release was +0.15%
at tt, +5.0% at ss_cold, +2.1% at ff_hot, +3.0% at sf_cold and +0.19% at
fs_hot (`signoff sim`, extracted mirror), against a limit of 1%.

Cause. The kick buffers IREF onto the gate until BIAS_OK, which rises 78
to 196 ns after EN, earlier than the bias settles. Just after the kick
the reference was 9 to 15% off, from the buffer's offset through the
diode resistors (about 1% a millivolt) and its turn-off step, and it then
decays with the mirror's own time constant, 110 to 140 ns. The release
came 361 ns after EN, too soon for that.

Attempts. A mirror-alone testbench compared a PMOS switch with a
five-transistor OTA (6 to 35% off at 400 ns), a symmetrical OTA alone
(10 to 21%, its input stage stalled while IREF sat near VDD), lvt
switches at the drains (0.25 to 0.42 uA of IREF leakage hot) and the
landed resistor and OTA kick (0.53% with BIAS_OK at 195 ns, which the
real BIAS_OK does not give). A 900 kohm diode connection during the kick,
shorted by a transmission gate once it ends, read +4.9, -6.1, -7.8, +3.6
and -20.7% at the five corners (trip_point, schematic), since the loop
lost its damping.

Fix. The settle timer counts sixteen edges of the gated clock, 750 to
800 ns after EN. The reference at the release was then +0.01% at tt,
+0.13% at ss_cold, +0.16% at ff_hot, +0.05% at sf_cold and +0.06% at
fs_hot (trip_point, extracted mirror). The cost is 400 ns more before the
first transfer at every corner, which the start-up rows carry.
