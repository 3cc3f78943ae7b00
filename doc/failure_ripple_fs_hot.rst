Ripple and start-up at fs_hot: bursts too long for the comparator
=================================================================

Seen in a whole `signoff run` with the extracted core, after the comparator
bias replica went to a third of the amplifier (the startup and regulation
waveforms read by measure.startup and measure.regulation). At fs_hot the
ripple at 5 uA was 166.1 mV against the 150 mV limit, and 182 mV with no
load. The no-load output ran from 3.239 to 3.416 V about a mean of
3.315 V, so its peaks left the 3% band and startup_time read 11.53 us, the
last time VOUT entered the band before the re-enable. comparator_delay gave
51.4 ns at fs_hot, the slowest of the five corners.

Cause. At fs_hot each transfer lifts VOUT by about 30 mV (``pump_open``:
28.7 mV a half-period at 1 uA), the strongest of the corners, while one
transfer adds only about 10 nA at IN through the 3 Mohm of R_s. After TRIP
fell the comparator needed five or six transfers, 120 to 150 ns of ramp,
before the growing overdrive turned it, and each of them went into the
ripple.

Attempts, each at fs_hot unless named (`signoff sim`, one bench at one
corner):

1. An ideal capacitor across the whole of R_s, in the top cell, with the
   extracted core. Ripple at 5 uA: 134 mV with 20 fF, 102 mV with 30 fF,
   81 mV with 40 fF (51 mV at ss_cold, 43 mV at sf_cold). The first trip
   after enable then came at VOUT = 3.023 V at ff_hot with 40 fF and
   2.971 V at fs_hot with 25 fF, under the 3.069 V of the first_trip_vout
   row: each transfer's step reached IN as a current spike of several
   hundred nA, and TRIP rose for a moment with VOUT 0.2 to 0.3 V under its
   trip point. Which transfer did it changed with the capacitor (30 fF gave
   3.252 V at fs_hot), so no value of this kind had a margin.
2. The capacitor across the five R_s units from SNS only, the other five
   in series to IN, on the schematic (``--schematic``). A step at SNS then
   reaches IN through 1.5 Mohm, about 30 nA for a 45 mV step. Ripple at
   5 uA and first trip at fs_hot and ff_hot: 60 fF, 133.2 mV, 3.284 and
   3.233 V; 90 fF, 127.7 mV, 3.215 and 3.203 V. Across six units from SNS
   with 60 fF: 127.5 mV, 3.230 and 3.207 V.

Fix. An 80 fF cap_mim_m3_1 from SNS to s5, the link between the fifth and
sixth R_s units, where the string changes rows and its track can be reached
from outside the array; the R_c supply diode went from W=8 to W=4, which
lifts the trip point by 10 to 18 mV (the trip_point testbench, extracted
core)
and moves the lowest corner, ff_hot, further from the lower limit. The
figures of the whole pump with this capacitor are in the README's results
table.
