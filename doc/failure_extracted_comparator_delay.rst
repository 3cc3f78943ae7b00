Comparator delay on the extracted core
======================================

The first drawn comparator put every net between its NMOS and PMOS rows on
met2 tracks below and above the rows, joined by met3 risers at the left
edge of the cell. With the extracted comparator, bias and mirror,
comparator_delay gave 66.6 ns at tt (37.9 ns on the schematic). The
extraction held 4.5 fF between IN and out and 1.8 fF between IN and fb,
10.9 fF on out and 8.4 fF on fb, against the schematic's estimate of about
2 fF on the tied out and fb. With the risers moved next to their pins and
the amplifier's devices side by side, the delay was 50.5 ns at tt but
76.1 ns at ss_cold (54.5 ns on the schematic).

Cause. IN, out and fb lay on adjacent tracks, and every riser ran from the
cell edge to its devices, so IN and the amplifier output ran side by side
for most of the cell's width. Each femtofarad between IN and out (or fb,
which is tied to out one level up) is multiplied by the amplifier's gain.
A schematic run at ss_cold with added capacitors gave about 1 ns of delay
per fF on out, 2 ns per fF between IN and fb, 0.5 ns per fF on rst and
0.2 ns per fF on IN.

Fix. Each NMOS of the amplifier, the clamp pair, the first restoring
inverter and the gate now sits under its PMOS partner, and the nets of
those stages run in met2 over the rails between the two rows, each on its
own stretch of x. The other risers stand next to their pins. The input
capacitor's top plate rises straight to IN's spine, the cascodes are two
fingers around one drain, and the stages stand 1.1 um apart. Out now
carries 3.2 fF, fb 0.95 fF, rst 3.3 fF and IN 8.2 fF of wiring (besides
the 50 fF MIM), with about 0.3 fF between IN and fb and none left between
IN and out. comparator_delay gives 40.7 ns at tt, 34.8 ns at ff_hot,
47.5 ns at sf_cold and 43.0 ns at fs_hot, but still 61.4 ns at ss_cold
against the specification's 60 ns (signoff sim of a copy of the main
configuration, extracted comparator, bias and mirror).

The row stays open at ss_cold. The remaining wiring is mostly the
devices' own contact columns and gate straps, and the schematic itself
leaves only 5.5 ns at that corner. Closing it needs delay margin in the
circuit (the design review asked for 50 ns on the schematic).

The comparator was later resized (a three-times input pair at the same
long L, cascodes at w=2 l=0.5, longer clamp devices and a 200 fF input
capacitor). Drawn in the same arrangement, it carries 2.7 fF of wiring on
out, 0.85 fF on fb and 3.3 fF on rst, with 0.16 fF between IN and fb and
0.03 fF between IN and out. comparator_delay on the extracted core now
gives 32.0 ns at tt, 46.1 ns at ss_cold, 35.7 ns at ff_hot, 41.2 ns at
sf_cold and 46.0 ns at fs_hot, against 27.8, 41.3, 31.3, 36.4 and 41.2 ns
on the schematic (signoff sim of copies of the main configuration with and
without the leaves' layouts). The row is met at every corner.
