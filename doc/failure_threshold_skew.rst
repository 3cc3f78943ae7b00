Trip point moved by the amplifier threshold at sf and fs
========================================================

Seen in a core deck that ramps VOUT through the sense path (schematic). The
trip point read 3.106 V at sf_cold and 3.487 V at fs_hot, against 3.277 V
at tt. The whole pump at fs_hot regulated to 3.543 V, over the 3.531 V
limit.

Cause. With R_c from VDD the trip point carries 2E - VDD, and E is the
threshold of an inverter whose PMOS is pfet_01v8_lvt. The kit moves that
device's threshold by 0.155 V at sf and fs, four times as far as
pfet_01v8's, and in the direction that adds to the NMOS shift, so 2E - VDD
ran from -0.196 V at sf_cold to +0.194 V at fs_hot. A mix of lvt and
regular PMOS halved the skew term but pulled E down and broke the polarity
range at cold.

Fix. R_c now takes its supply through an lvt PMOS diode (W=8, L=0.5) in
series with its enable switch. The trip point then carries
2E - VDD + Vsg, and the diode's share of the lvt threshold cancels the
amplifier's. R_s and R_c went from 11 to 10 units to take out the diode's
0.33 V. The same deck then gave 3.224 to 3.412 V over the five corners,
cold corners highest, because the diode's weak-inversion Vsg falls with
temperature. The trip_point testbench gave 3.270 to 3.406 V
(`signoff sim`, schematic).
