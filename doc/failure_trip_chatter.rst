TRIP chatter at ff_hot
======================

Seen in the start-up and regulation benches at ff_hot (schematic): after
each trip TRIP fell again within 80 ns while VOUT was still above its trip
point, so the pump kept running in short bursts. The no-load ripple was
254 mV, the mean output 3.52 V and the start-up time 9.4 us, set by the
last entry into the 3% band.

Cause. The bias lines VCP, VCN, VN and VP are high-impedance nodes. Each
switching of the amplifier and the restoring inverter coupled through the
cascode and clamp gates into them and moved E, VN and VP by up to 70 mV.
The clamp pair then pulled IN back across the threshold, and the loop
through the shared bias oscillated at about 8 MHz.

Fix. Each of the four lines has about 0.5 pF of gate-oxide capacitance to
the rail that keeps it inverted. In the same start-up run at ff_hot TRIP
then stayed high until VOUT fell back below its trip point.
