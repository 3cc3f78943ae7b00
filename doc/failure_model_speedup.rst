Model late at fs_hot: the speed-up capacitor left out
=====================================================

Seen in the model bench at fs_hot (``signoff sim signoff/korlin_boost.toml
model --corner ss_cold,fs_hot``, circuit of commit c8193ad). With the
second bank the model started in 1.745 us against 1.440 us for the
transistors (+21.1%), while tt (-0.34%) and ss_cold (-0.54%) agreed. The
model row stands at tt only, so the sign-off would not have seen it.

Cause. The model timed TRIP from VOUT crossing its trip point, with the
comparator's delay for the overdrive of that moment. The transistors' sense
resistor has an 80 fF speed-up capacitor across half of R_s, which puts the
sense current ahead of VOUT by a lag of C R_s / 4 (about 60 ns). With one
bank the ramp near 3.3 V was slow enough that this did not matter. With both
banks at fs_hot the ramp is about 2.5 mV/ns, so the capacitor advances the
transistors' trip by about 150 mV, about as much as the comparator's delay
holds it back. The model ran on by the whole delay, peaked at 3.453 V, above
the 3% band, and took until 1.75 us to settle into it.

Fix. The model's comparator sees (2 VOUT - V_lag) / r_sense, with V_lag the
output through a first-order lag of c_speed r_sense / 4, and c_speed is the
cell's 80 fF. At DC it is the old sense current. In the same bench the model
then gave 1.436 us against 1.440 us at fs_hot (-0.32%) and 1.711 us
against 1.717 us at tt (-0.33%).
