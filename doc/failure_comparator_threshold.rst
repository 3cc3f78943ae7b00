Comparator threshold set by the cascode limits
==============================================

In the first comparator run at tt, TRIP stayed high over the whole input
ramp and IN sat near 0.62 V, while the replica in the bias cell put E at
0.86 V. The amplifier's input devices (pfet_01v8 at 0.15 um, nfet_01v8 at
0.5 um) carried far more current at VDD/2 than the starving cascodes allow,
so both halves of the inverter were current-limited at E. The threshold was
then set by the difference between the two cascode limits and not by the
inverter, and the amplifier and its replica settled at different points.
The clamp pair's dead zone, which is centred on the replica's E, no longer
contained the amplifier's operating point, and Mn conducted in reverse.

With long input devices (pfet_01v8_lvt 1/4 and nfet_01v8 0.42/4) the
current at E stays under the limit, but the amplifier gain was still only
about 3, because the cascode bias left the input devices with 0.1 to 0.2 V
across them. The replica cascodes that make VCP and VCN are now 16 um long,
which moves VCP down and VCN up until the input devices stay saturated.
E then read 0.897 V at tt (2E - VDD of -5 mV) and the trip lay within a
few nanoamps of the reference.

Note that pfet_01v8 is nearly off at VDD/2 at ss_cold, so the input PMOS
must be the lvt device for E to follow VDD/2.
