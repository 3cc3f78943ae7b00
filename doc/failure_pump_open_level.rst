Pump at 80% of its open-circuit level: the shifters' charge from OUT
=====================================================================

Run unregulated, the pump as first built reached only 0.79 to 0.83 of
3 VDD at every corner (3.84 V at sf_cold against 4.86 V), which held the
start-up at 1.62 V past the 2.5 us stretch row and left no room for a
higher output level.

Accounting at sf_cold
---------------------

The loss was taken apart in an instrumented copy of the open-loop pump
of commit 3724b5f (both stages and the clock driver as in ``pump_open``,
not committed, 2 pF and 1 uA on
VOUT, started near its final level and averaged over the last 20 clock
periods of 2.5 us, schematic, ngspice at sf, 1.62 V, -40 C). 0 V ammeters
sat in each stage's shifter supply, switch terminals and restore devices.
Each mechanism was then removed on its own (the shifters fed from a
voltage-controlled copy of their stage output, the load set to zero, the
top-plate wire and switch junctions set to zero), and the rise in VOUT is
its share.

=====================================================  ===========  =========
Mechanism                                              Current      Share
=====================================================  ===========  =========
Upper shifters, gate and crowbar charge from VOUT      7.20 uA      619 mV
Lower shifters, from V1                                3.49 uA      217 mV
Sense load                                             1.00 uA      86 mV
Top-plate wire and switch junctions on FA and FB       (15 fF)      41 mV
Remainder: other parasitics, reverse conduction,       (measured    57 mV
conduction left at the end of each half-period         below)
Total below 3 VDD (3.840 V against 4.860 V)                         1020 mV
=====================================================  ===========  =========

The other mechanisms are small. The NMOS gate bootstrap reached 1.53 V
above its stage input (0.94 VDD), and the upper stage's PMOS gates fell to
1.30 V, 0.32 V under their low rail. Reverse conduction was 1.05 uA through
the upper NMOS switches (the flying node back into V1 as the phase fell) and
under 0.1 uA through the PMOS switches. The restore devices carried no net
current.

Cause
-----

Each PMOS switch gate was driven by a ratioed level shifter on its stage
output. Every flip charged the gate, the cross-coupled pull-up's gate and the
pull-down's drain (about 30 fF a side) from OUT, and each flip drew crowbar
current until the pull-up let go. In the upper stage that was 7.2 uA, against
1 uA delivered, and the lower stage had to supply it again. This also
explains why wider switches made the pump slower in the stretch attempts
(the page "Start-up stretch row at sf_cold and ss_cold: analysis and
attempts"): their gate charge came from OUT on every edge.

Fix
---

The level shifters are gone. Each PMOS gate now sits on a kicked node of
its own, as the NMOS gates already did: a 100 fF MIM capacitor from the
active-low gate phase kicks it 0.9 VDD below OUT, and a minimum
cross-coupled PMOS pair restores it to OUT. The kick charge comes from the
gate-phase drivers on VDD. A conducting PMOS sees 0.9 VDD of gate drive plus
the gap between its flying node and OUT, which is large at start-up.

In the same bench, with the new stage and no ammeters, the pump reached 4.689 V at sf_cold
(0.965 of 3 VDD), 5.241 V at tt, 4.726 V at ss_cold, 5.749 V at ff_hot
and 5.789 V at fs_hot, with 0.61 pF flying capacitors as before. The
pump_open bench (schematic, both banks, sense and detector loads as
resistors) prints the fraction as ``open_fraction``, and its project row
asks for at least 0.88 at every corner. The CI run named in the README
gave 0.950 to 0.961.
