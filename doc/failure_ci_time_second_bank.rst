CI time with the second bank
============================

The first clean-clone ``.ci/run`` with the second bank (commit 5419362)
ended green, but took 45.5 minutes against the 30 minutes that CI aims at:
1888 s for korlin_boost's rows and 794 s for its planted faults, which
``signoff run`` takes after the rows.

Cause. Every whole-pump run grew by about half (sense_open at sf_cold from
about 400 to 602 s, startup at sf_cold to 730 s). The pump has twice the
stages, and the second bank's phases, kicks and latches switch a few gate
delays after the first bank's, so each half-period holds more timepoints.
A short run of sense_open at sf_cold spent three quarters of its time
loading the device models, so a larger maximum step (4 ns in place of
1 ns) saved only 4%. The new fault boost_bank_inverted ran pump_open at
all five corners, two at a time, for 13 minutes.

Fix. sense_cut runs once, at fs_hot in the pump's strongest mode, as the
plan had it, while sense_open keeps its row at every corner. The first
enable of startup ends at 9 us (12 before), the regulation runs at 8 and
11 us (9.6 and 13), the supply run at 8 us (10) and pump_open at 4.4 us
(6), each still holding the whole TRIP cycles that its measurement needs.
The second_bank_idle row, which catches the fault, is judged at tt, so the
fault runs one pump_open. The run of commit c07e9a5 took 32.0 minutes
(1599 s of rows, 270 s of faults), and the run of commit 4b7c733, the same
circuit and benches, 32.1 minutes (1472 s of rows, 399 s of faults).

Still open. That is over the 30 minutes that CI aims at. The faults alone
take 4.5 to 6.7 minutes after the rows, most of it the model bench's own
transistor start-up under small_flying_cap, and the rows' simulations are
spread over the eight cores to the end. What is left to cut without
dropping a corner from a row is a minute or so of run length. The next
step is a cheaper whole-pump simulation, for example fewer timepoints in
the clock driver's delay lines and latches.
