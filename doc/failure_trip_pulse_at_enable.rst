TRIP pulse at enable with VOUT below its trip point
===================================================

Seen in the trip_point testbench (schematic), which enables the sense path
and the comparator at 0.2 us with VOUT held at 2.9 V, below its trip point.
At fs_hot TRIP rose at 0.295 us and fell at 0.364 us. At sf_cold it rose at
0.361 us and fell at 0.412 us. tt and ss_cold showed no pulse, and
ff_hot was not probed.

Cause. BIAS_OK rose at about 0.29 us at fs_hot, while VP was still at 0.80 V
on its way to 1.02 V and out was still rising through the restoring
inverter's threshold (1.10 V at 0.30 us, 1.17 V at 0.8 us). The gate on
BIAS_OK then passed a decision that the amplifier had not yet made.

The whole pump shows the same pulse. The startup testbench at fs_hot
(`signoff sim`, schematic) had its first trip at VOUT = 1.084 V, against
the first_trip_vout row's 3.069 V, although the pump still settled at
3.420 V within 1.49 us. A false trip at enable skips a transfer, and the
enable sequencer's READY, which is set by the first synchronised trip,
would be set early.

Fix. In the whole pump the comparator's BIAS_OK input and the clock
driver's transfer enable now come from the settle timer, which passes
BIAS_OK only after eight edges of the gated clock (see the note on the
re-enable overshoot). The amplifier has settled by then at every corner.
The startup testbench at fs_hot then gave its first trip at VOUT = 3.31 V
(`signoff sim`, schematic), and the `signoff run` of the README's results
table gave 3.287 V there and 3.229 V at worst (ff_hot) on the extracted
core. The trip_point testbench has no clock and wires BIAS_OK straight to
the comparator; on that circuit it showed no TRIP edge beyond the two of
its ramp at the five locked corners, but at sf_cold with mismatch 19 of 40
samples still pulsed within 0.19 us of enable (see the note on TRIP stuck
high at sf_cold). Its measurement takes the last TRIP edge on each ramp and
reports the extra edges in its notes.
