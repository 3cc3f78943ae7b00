Clamp-pair gates in shutdown
============================

Seen in the start-up bench at tt (schematic), on a re-enable with VOUT
charged: VOUT overshot by 227 mV to about 3.55 V and never settled.

Cause. In shutdown VP was pulled to VDD and VN to VSS. After enable their
replicas brought them back on 35 nA each, which took about 400 ns. IN rose
slowly from the shutdown clamp's 0 V meanwhile, TRIP stayed low, and the
pump ran without regulation.

First fix, withdrawn. VP was pulled to VSS and VN to VDD in shutdown
instead, the side from which the replica diodes settle them fast. The
re-enable then settled in 1.15 us, but the shutdown bench read 18 uA at tt
and 43 uA at ff_hot, because the two pulls drive a path from VDD through
the VN diode, E and the VP diode to VSS.

Fix. The shutdown pulls are back on their first levels, and the start-up
kick, which is off in shutdown, holds VP low and VN high for its 40 ns.
The shutdown bench then read 17 nA at tt and 129 nA at ff_hot, both at
85 C.
