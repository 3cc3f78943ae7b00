Comparator clamp loop without margin at the trip
================================================

Seen with a two-injection probe between the comparator's out and fb, the
sense path wired as the top cell wires it and VOUT held by a source. The
clamp_loop testbench shows 51 to 78 degrees 100 nA either side of the
trip, but at the trip itself, where every decision is taken, the loop had
a sharp resonance under its crossover and no margin left. On a slow VOUT
ramp through the trip, TRIP rose, fell while VOUT was still rising, and
rose again, and out rang at about 3.4 MHz for four cycles. In regulation
VOUT crosses that band within one transfer, and no row had moved.

The trip_loop testbench sets VOUT for a net input current of 0, 3 and
10 nA either side of the trip, reads the margin at every unity crossing
of the loop gain, and counts TRIP's edges on a 40 mV/us ramp through the
trip. On the circuit of commit 0c336c7 (extracted core, `signoff sim` at
each locked corner) it read:

======== ========= ============== =========== ==============
corner   at 0 nA   3 nA, worse    10 nA,      TRIP edges on
                   side           worse side  a crossing
======== ========= ============== =========== ==============
tt       20.1 deg  -10.7 deg      25.4 deg    3
ss_cold  33.9      -74.1          33.9        1
ff_hot   16.5      -15.9          23.6        5
sf_cold  27.4      24.0           33.5        1
fs_hot   56.4      -48.8          29.7        3
======== ========= ============== =========== ==============

Where the margin was negative, the loop gain's phase rose by about 180
degrees through a peak between 0.5 and 1 MHz: the loop as opened had a
pair of poles in the right half-plane, so some other loop was closed
around it.

Cause. The first restoring inverter is starved by cascodes on the
amplifier's own bias lines VCP and VCN, and those cascodes were 5.04/1.
As out moves through the restoring inverter's threshold, rp and rn swing
by hundreds of millivolts, and each cascode's 30 fF of gate couples that
swing into the line. The amplifier's cascodes on the same lines set its
starved current, so the kick moved out again: a second loop around out,
closed through the bias lines, that the probe between out and fb does not
open. In a scratch copy of the testbench, the comparator's VCN and VCP
held at their operating point by ideal sources (with the bias cell still
on the lines) removed the resonance and gave 30 degrees at 3 nA at tt,
and a single TRIP edge; holding VN and VP instead changed nothing. Holding
either the restoring inverter's cascode gates or the amplifier's was
enough, at ss_cold too.

Fix. The restoring inverter's cascodes keep their W/L of 5, which sets its
starved current, at 1.26/0.25: a sixteenth of the gate area. They are
drawn as one finger, since two fingers at L = 0.25 put the gate contacts
0.2 um apart (poly.2).

Attempts, each `signoff sim` of trip_loop:

- 2.52/0.5, a quarter of the area, on the schematic: 11.4 degrees at
  3 nA at tt and 7.2 at ss_cold, one TRIP edge at every corner. With ideal
  VCN and VCP the same point at ss_cold read 21.5 degrees, so a quarter
  of the coupling was still there.
- 5.04/1 behind a 1 Mohm resistor with 100 fF on each cascode gate
  (scratch copy, schematic, ss_cold): 11.1 degrees at 3 nA. It needs a
  resistor and a capacitor in the drawn cell and filters less.
- 1.26/0.25, one finger, drawn and extracted: the rows below.

After the fix, on the extracted core (`signoff sim`, and the same figures
in the clean-clone CI runs of commits 67021c6 and 0eeea5e, which ended
SIGNOFF PASS):

======== ========= ============== =========== ==============
corner   at 0 nA   3 nA, worse    10 nA,      TRIP edges on
                   side           worse side  a crossing
======== ========= ============== =========== ==============
tt       30.6 deg  27.3 deg       31.3 deg    1
ss_cold  33.8      24.3           33.9        1
ff_hot   53.4      36.6           33.8        1
sf_cold  27.9      29.5           33.4        1
fs_hot   74.4      49.4           40.1        1
======== ========= ============== =========== ==============

The other comparator rows held (`signoff sim`, extracted core), against
the CI run of commit a85ae65 before: delay 30.4 to 49.7 ns (33.0 to
51.6 ns), clamp_loop 51.8 to 78.4 degrees (51.4 to 77.6), offset -14.5
to +6.3 nA, 3 sigma of 40 samples (-14.3 to +6.6 nA), clamp range without
a polarity error. The trip point's 3-sigma spread read 3.167 to 3.457 V
(3.192 to 3.437 V). The extracted comparator's devices come out in another
order, so each sample draws other mismatch; on the schematic, where the
samples draw the same, the spread was 3.186 to 3.442 V after the fix and
3.188 to 3.443 V before.

In that CI run the start-up row at fs_hot moved from 1.440 us (CI run of
commit a85ae65) to 2.467 us, still under the 2.5 us stretch. The start from
0 V took 1.417 us; the re-enable set the figure. The first enable's
regulation left VOUT at 3.302 V at the re-enable, against 3.357 V before, so at
the settle timer's release VOUT stood within 10 mV of the trip with the
comparator's input not yet settled. TRIP read low, three transfers of both
banks ran (179 mV over, 49 mV before), and VOUT fell back on the sense
current alone. Where EN falls in the ripple sets this, and the comparator's
delay at 100 nA fell at every corner.

The crossings (`make crossings` on commit 67021c6) then read one polarity
error in clamp_range at ff_cold and at ff_hot_high_rc, at the end of the
first step, where the input sinks 1 uA. TRIP was low, as it should be, and
IN was the same as before to 0.1 mV. The net current comes from two
ammeters, and from one time point to the next they alternated between
+0.805 and -2.847 uA at ff_cold (+0.999 and -3.042 uA with the cascodes
at 5.04/1, where the step ended on the negative point); the measurement
read the last point alone. It now averages the net current over the last 20 ns of each step,
as the trip-point measurement does with the mirror's current, and both
runs read no error. The crossings of commit 0eeea5e met every row, with
the margin at the trip at 22.9 to 67.8 degrees and one TRIP edge on each
crossing of the ramp.

What remains at the trip is the clamp loop itself: the clamp pair carries
a few nA there, its source conductance puts a pole on out near the
crossover, and the margin is 24 to 74 degrees rather than the 45 that the
pair holds at 100 nA.
