Reference mirror sinking its copy in shutdown
=============================================

Seen in the shutdown testbench once it modelled the bandgap's output as a
device and counted what enters IREF: at tt and 85 C it read 995.5 nA, of
which 991.8 nA entered IREF (`signoff sim` of shutdown at tt, with the
mirror as first drawn). The earlier shutdown figures, 2.1 to 16.6 nA,
left that current out.

Cause. The mirror had no enable, so its diode kept sinking the bandgap's
1 uA copy while EN was low. The benches hid it in two ways: the shutdown
figure was VDD's current alone, and the reference was an ideal current
source, which forces its current into IREF whatever the macro does.

Fix. The matched pair has an NMOS switch at each side's source, driven by
EN, so with EN low the pair carries nothing, and IREF rises to the
bandgap's supply with the gate behind it. Every bench takes its reference
from a model of the bandgap's output (benches/bandgap.spice): a
pfet_01v8_lvt mirror from a supply of its own that copies R_r's current,
read through a 0 V source as it enters IREF. The shutdown and supply
figures add that current to VDD's. The model's first copy pair, plain
pfet_01v8 of 20/20, dropped 1.2 V and gave 1.4% too little at 1.03 V, and
a step of IREF from its supply at enable disturbed its gate for hundreds
of nanoseconds. The lvt pair of 40/8 with a buffered copy gate is within
0.5% from 0.9 to 1.2 V.

An enabled mirror starts each enable from its supply, and its 0.65 pF
gate settles with a time constant of about 110 ns. The page "Reference
not settled at the comparator's release" covers that.
