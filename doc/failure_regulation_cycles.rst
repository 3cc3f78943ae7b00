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
and the supply testbench runs 10 us.

A second miss followed the sixteen-clock settle timer. In the clean-clone
CI run of commit 96f63ae the ripple at sf_cold with 5 uA read 173.2 mV
against 150 mV, where the run before had read 45.5 mV. The pump now
starts 400 ns later, so with 5 uA drawn from the 3.25 V precharge VOUT
was still rising to its first trip, at 2.45 us, when the judged part
began at 1.6 us, and that rise counted as ripple. The ripple is now read
from the first rise of TRIP after the settling, which is where regulation
begins, and the means still over whole cycles from there. Read again
this way, the same waveforms gave 44.1 mV at sf_cold and 77.6 to
130.5 mV at the other corners with 5 uA. Note that this changes a
measurement after a miss. The rise to the first trip is start-up, which
the start-up rows judge.
