Too few TRIP cycles in the regulation window
============================================

Seen when the regulation measurement stopped falling back to the whole
window with fewer than two whole TRIP cycles. The new supply testbench
at tt, 7.6 us long, held one whole cycle after its 1.6 us of settling
(TRIP rose at 3.86 and 5.81 us), and the regulation testbench at fs_hot
with no load, 9.6 us long, held one (4.19 and 7.12 us). Both runs
stopped with an error and gave no figure.

Cause. Without a load only the sense current, about 0.9 uA, and the
output clamp's divider, about 0.4 uA, drain the 20 pF, so the no-load
sawtooth takes 2 to 3 us a cycle where its ripple is largest (fs_hot).
A mean over part of a cycle reads a level that depends on where the
window cuts the sawtooth; the supply row had read 17.93 uA that way
against 18.7 uA over whole cycles.

Fix. The measurement judges everything after the settling and refuses
fewer than two whole cycles. The regulation testbench runs 13 us without
a load and 9.6 us with 5 uA, through a stop time that depends on iload,
and the supply testbench runs 12 us.
