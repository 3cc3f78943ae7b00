Pump weak near 3.3 V: switch gates fed from the pumped outputs
==============================================================

Seen in the open-loop pump bench (``pump_open``, schematic). At ff with
1.62 V and 85 C VOUT reached only 3.44 V at 5.2 us with a 1 uA load, and
its ramp near 3.3 V had stopped (step_mv -0.7). At ss_cold and at ss with
low RC VOUT never reached 3.4 V within 6 us. The whole pump at ss, 1.62 V,
-40 C with low RC needed 3.67 us to start, and at 5 uA it crept toward its
trip point for the whole run, so the regulation bench read that creep as
137 mV of ripple. At tt the pump reached 3.97 V at 5.2 us against an ideal
level near 5.3 V.

Cause. Each PMOS switch gate is charged from its stage output (V1 for the
lower stage, VOUT for the upper) on every edge, and each ratioed flip of the
level shifter draws a crowbar current from that output until the cross-coupled
pull-up lets go. A run of ``pump_open`` at tt with an ammeter in the shifter
supplies (gate-phase race already fixed) showed 7.2 uA drawn from VOUT by the
upper shifters and 6.3 uA from V1 by the lower ones at 5 us, against 2.5 uA
delivered to the load. The lower stage must supply the upper stage's
current as well, so V1 sat at 2.8 V instead of 3.6 V. The W=10 switches
added gate charge, and the lower stage's 1/1 pull-ups, which see all of V1,
made the longest flips.

Fix. The PMOS switches are W=4 (about 2.5 kohm with the boosted gate drive,
1.5 ns against the flying capacitor), and the lower stage's pull-ups are
0.42/1. The upper stage keeps its 2/0.5 pull-ups, because with VOUT - VDD
near 1.6 V at ss_cold a weaker one does not return the switch gate to VOUT
before the capacitor phase falls. With the charge that this frees, the
flying capacitors went from 0.5 pF to 0.61 pF, the size that holds the
5 uA ripple at ss_cold under 120 mV (0.72 pF gave 127 mV).

After the change ``pump_open`` gave the figures below (schematic, 1 uA
load). The step is the ramp per half-period near 3.3 V less the extra 4 uA
of the 5 uA case.

=============  =============  =====================  =========
Corner         3.2 V after    VOUT at 5.2 us         Step
=============  =============  =====================  =========
tt             1.70 us        4.31 V                 18.8 mV
ss_cold        2.08 us        3.88 V                 10.4 mV
ff_hot         1.43 us        4.66 V                 22.9 mV
sf_cold        2.76 us        3.74 V                 6.1 mV
fs_hot         1.10 us        4.86 V                 28.7 mV
=============  =============  =====================  =========

The step at ff_hot is still 2.2 times the step at ss_cold. At sf_cold and
at ss with low RC (3.67 V at 5.2 us) the level stands only 0.07 to 0.13 V
above the upper output limit plus the ripple at 5 uA. In the ammeter copy
of the bench at ss with low RC the upper shifters still drew about 7 uA
from VOUT near 3.7 V. The same copy with W=8 pull-downs on 112 fF kick
capacitors reached 3.68 V at 5.2 us, so that charge is not lost in the
pull-down's contest alone, and it is still open.
