Shutdown leakage of the kick switches
=====================================

Seen in the shutdown bench at ff_hot, 85 C (schematic): after the start-up
kick's enable switches were widened to move the decoupled bias lines
quickly, the shutdown current rose from 129 nA to 244 nA.

Cause. The PMOS enable switch of the kick (w=8) and its NMOS partner (w=4)
were drawn at L=0.15. In shutdown st is high, so the kick devices behind
them are on, and each switch holds off the path from a rail to a bias line
that the shutdown pulls hold at the other rail. Its whole off current flows
there, and pfet_01v8 at L=0.15 leaks tens of nanoamps a micron at ff_hot.

Fix. Both switches are at L=0.25, as the clock driver's PMOS are. The next
sign-off run read 111 nA at ff_hot and 15 nA at tt, with start-up, first
trip and bias settling unchanged within a few percent.
