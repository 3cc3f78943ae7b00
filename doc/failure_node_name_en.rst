Replica node shorted to EN
==========================

The first bias cell put E at 1.59 V at tt. The source node of the replica's
NMOS cascode was named ``en``, and ngspice reads node names without regard
to case, so that node was the port EN at VDD. The node is now ``e_n``.
When you add a node to a cell, check that it does not repeat a port name
in another case.
