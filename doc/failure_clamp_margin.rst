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
