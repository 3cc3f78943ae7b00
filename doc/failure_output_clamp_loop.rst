Output clamp's shunt loop oscillating while it sinks
====================================================

Seen with the output clamp alone, enabled, RREF_P at 1.2 V, VOUT on 20 pF
fed a constant current as the pump feeds it in a FAULT burst. With 20 and
50 uA from VOUT = 4.3 V, VOUT never settled: it cycled by
580 to 946 mV peak to peak from 5 to 8 us over the five locked corners,
peaking at 4.75 to 4.98 V (a scratch transient deck of the circuit of the
testbench below). The 5 V hold was met, so no row had moved.

The clamp_stability testbench opens the loop at the shunt's gate with a
two-injection probe, whose formula was first checked on a known two-pole
loop (52 degrees computed and read). On the circuit of commit 4c78b74 it
read a phase margin of -57 to -109 degrees over the three loads and five
corners (-96.5, -83.8 and -76.3 degrees at tt), with 87 to 95 dB of loop
gain at DC and a crossover of 4.2 to 8.9 MHz (`signoff sim`, schematic).

Cause. The loop had three high-impedance nodes and no compensation: VOUT
with its 20 pF, the pair's output OUTA on a mirror load, and SG between the
driver and its current sink. VOUT is an integrator that cannot be moved, so
the other two poles sat far inside the crossover. The clamp's own testbench
held VOUT through 100 ohm from a source, which opens the loop, and
sense_open and sense_cut read only the highest VOUT.

Fix. The detector is now a chain of current mirrors, so VOUT is the only
high-impedance node. The pair's loads are both diodes, the driver is four
copies of the tap side's load against a sink of two tail currents, and SG
carries a 5 V diode of which the shunt is a copy of about 40. At balance
the copies equal the sink, so the threshold is still the tap against
RREF_P, whatever the shunt's threshold voltage. The bias is four resistor
units instead of 16, about 0.9 uA at tt, so that the shunt's full current
stays above 50 uA.

Attempts on the way, all `signoff sim` of the schematic:

- A 0.42/1 diode against one 18.9/1 shunt gave margins of 44 degrees
  and more, but the two devices lie in different width bins of the model,
  and the copy ratio was 41 at tt and 23 at sf_cold. The shunt then sank
  only 36 uA at 5.0 V at sf_cold, against the clamp_sink row's 50 uA.
  Drawing the shunt as 45 fingers of 0.42 um stopped the model at ss_cold
  (negative mobility at -40 C).
- A 1/1 diode with the shunt as 16 units of 2.5/1, in the same bin, held
  the ratio (59 to 104 uA at 5.0 V). With the 3.9 fF tap capacitor the
  margin at 5 uA was 38.9 degrees at fs_hot, and 20.3 degrees without it:
  the tap's 1.56 Mohm with the pair's gate makes a pole a few MHz up.
- An 8 fF tap capacitor cancels that pole. The margin is 51 to 87 degrees
  over the three loads and five corners, in `signoff sim` and in the CI
  run of commit a85ae65, and 50 to 86 degrees at the seven crossings
  (`make crossings`).

The same transient deck now settles at every corner with 5, 20 and 50 uA
(0 mV peak to peak from 5 to 8 us). The first peak reached 5.055 V at ss_cold with 50 uA, which is
85% of the shunt's full current there; the pump at 1.62 V cannot deliver
that current above 4.67 V. With 1 and 2 uA the margin read 44 to 55
degrees at tt, ss_cold and fs_hot (the testbench with its loads changed).

The first mended circuit had lost the old detector's pull-up on OUTA in
shutdown. OUTA then decayed to VSS with the amplifier's supply switch open,
and at the next enable the four copies fired the shunt before OUTA caught
up: SG rose to 0.83 V at fs_hot and VOUT on 20 pF alone lost 58.6 mV
instead of the 40.4 mV it loses with the pull-up (a scratch transient from a
discharged detector). Xoff_outa
holds OUTA at VDD again, and SG now stays under 0.09 V at enable at every
corner. It costs shutdown current through the lvt loads, 13.5 nA at
fs_hot, and with the loads' and copies' bodies on VDD 8.3 nA (clamp
testbench, schematic).

What it costs. The clamp draws 1.8 uA from VDD at tt instead of 0.5 uA, and
its shunt is softer: VOUT settles at 4.62 V with 5 uA and 4.81 V with
50 uA at tt, where the old shunt sank 245 uA at 5.0 V and the new one
80 uA. The threshold's 3-sigma spread is 4.505 to 4.770 V (4.552 to
4.771 V before), and the response is shorter (35 to 79 ns against 65 to
104 ns).

The response row counts from the step to the lasting crossing of 10 uA.
The 40 um shunt's drain junction carries about 11 uA of displacement
current during the step's 2 ns edge, which the first crossing had read as a
0.4 ns response.
