Pump NMOS switches without gate drive
=====================================

In the first whole pump run VOUT rose by only 0.2 V in the first
microsecond after enable. The NMOS switch of each flying capacitor took its
gate from the opposite flying node, as in a plain cross-coupled stage. That
node falls to OUT during its own transfer, so while OUT is still near IN at
start-up the NMOS has almost no gate drive and the flying capacitor is
recharged by 0.4 V instead of VDD. The lower stage then barely lifts V1,
and the upper stage barely lifts VOUT.

Each NMOS gate now sits on a small kicked node of its own (160 fF MIM
capacitor from the opposite capacitor phase, restored to IN by a minimum
cross-coupled pair), so it swings from IN to about IN + 0.8 VDD whatever
OUT is. After the change the open-loop pump bench (``pump_open``, tt,
schematic) reached 3.2 V 2.1 us after enable.

The upper stage's level shifter had the same fault in another form. Its
pull-downs stood on VDD and were driven from the lower stage's 0 to V1
shifter outputs under cascodes gated by V1, so they had under 1 V of drive
at start-up and the upper PMOS switches never turned on. The pull-downs
are now driven from kicked nodes on the gate phases (GL to GL + 0.85 VDD)
in both stages, the cascodes are gone, because no gate-drain pair exceeds
OUT - GL without them, and the pull-up size is set per stage.
