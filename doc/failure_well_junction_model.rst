Well junctions stall the transient
==================================

The first pump transient stopped within the first clock periods with
"timestep too small", and the supply current had grown past any physical
value. The cause is the kit's p-well to deep n-well junction model
(``pw2dn``). At start-up both p-wells of a stage sit above its deep n-well,
because OUT starts below IN, so the junctions are forward biased. Once they
are, ngspice cannot converge on that model, with or without a series well
resistance. The n+ to p-well and p+ to n-well models did the same in a
bench of one junction behind 1 kohm, and raising the iteration limit did
not help.

The p-well junctions are now their capacitance alone (``Cjunction_IN``,
and ``Cjunction_GL`` while the stage still had level shifters on GL, the
model's value at -1 V for their areas). A later bench found why the model
stalls: its series resistance is divided by the instance area, which leaves
about 12 picoohms in series with the junction. The page "Forward p-well
junctions at start-up" gives the forward current and its substrate share
from a plain diode with the kit model's other parameters. The forward current at start-up still flows through the PMOS drain
junctions on OUT, which the MOSFET model carries. The substrate to deep
n-well junction stays as the kit's ``ps2dn`` diode, because it is never
forward biased.
