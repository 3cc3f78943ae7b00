TRIP stuck high in two mismatch samples at sf_cold
==================================================

Seen in the trip_point testbench (schematic) run with 40 mismatch samples at
sf_cold by `signoff sim`. In samples 29 and 30 TRIP rose at enable (0.367 us
in sample 29, VOUT at 2.70 V) and stayed high through the whole ramp, down
to VOUT = 2.70 V at the end, so the run gave no trip point. The other 38
samples tripped near the nominal 3.10 V.

Cause, as far as it was probed in sample 29. VCN settled at 0.938 V, and the
amplifier output then moved only from 0.69 to 0.73 V while IN moved from
0.70 to 0.75 V over the whole ramp, never reaching the threshold of the
restoring inverter. The same deck and seed, run by hand without signoff's
ngspice start-up file (which sets ngbehavior=hsa and one thread), settled
with VCN at 1.01 V, and TRIP then rose at 1.81 us and fell at 4.54 us. The
cascode bias line therefore either has a second operating point or sits on a
steep edge that the numerical settings decide. Both are faults of the bias
cell at this corner.

Fix. The comparator bias cell was changed: the cascode replicas run at
twice the multiplier current, and the amplifier replica that sets E is a
third of the amplifier (see the note "Comparator bias over its supply
budget"). The same testbench with 40 mismatch samples at sf_cold
(`signoff sim ... trip_point --corner sf_cold --samples 40`, extracted core,
on the circuit of the README's results table) then tripped in every sample,
3.316 to 3.459 V at 3 sigma about a mean of 3.388 V. The trip_point_mismatch
row still runs at tt alone; this sf_cold run is a record outside CI.

In 19 of those 40 samples TRIP also pulsed once between 0.34 and 0.39 us,
0.14 to 0.19 us after enable, while the amplifier settled: this testbench
has no clock and passes BIAS_OK straight to the comparator. In the whole
pump the settle timer holds the comparator's output and every transfer
until 0.4 us after enable, after the last of those pulses.
