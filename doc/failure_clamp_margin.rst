Clamp loop margin at 100 nA
===========================

With IN biased 100 nA about the reference, clamp_loop first gave 30
degrees with the sinking device on and 24 degrees with the sourcing device
on (tt). The loop crossed 0 dB at about 13 MHz, above the pole that the
clamp device's source conductance (about 3 uS at 100 nA) makes with the
amplifier output node. That node carried the gates of a restoring inverter
as large as the amplifier.

The restoring inverter now has the amplifier's W/L at half its gate area,
with cascodes twice as wide, and IN carries a 98 fF MIM capacitor. The
margins are now 54 and 49 degrees at tt, and the delay is 53 ns. At ff_hot
the sourcing side still gives only 41 degrees, and the delay is 78 ns at
ss_cold and 72 ns at ff_hot, so both rows stay open at the corners.

Second attempt. At ss_cold the VP replica (pfet_01v8, about 0.75 V of
threshold at -40 C) had run into VSS, so the sourcing side's dead zone was
not controlled, and out swung 190 mV above E before Mp sourced 100 nA.
Mp and its replica are now pfet_01v8_lvt at L=0.35. With the margin fixed
by the clamp pole gm_clamp/C_o, the delay at a given margin scales with
C_o, so the restoring inverter's PMOS went from 1/2 to 0.5/1 and the input
capacitor from 98 fF to 50 fF. comparator_delay then gave 38, 57 and 33 ns
and clamp_loop 57 and 53 degrees at tt, 68 and 67 at ss_cold and 51 and
47 at ff_hot (sinking and sourcing), all on the schematic.
