READY delay read from a TRIP pulse that the sequencer let pass
==============================================================

Seen in `make crossings` at ff, 1.98 V, -40 C with low RC, on the build
of commit 1eebe04: the startup testbench read READY 289.8 ns after the
first trip from 0 V and 294.7 ns after that of the re-enable, against the
project rows' 100 to 225 ns. The earlier build's crossings had read 172.6
and 154.3 ns there.

Cause. The testbench took as the first trip the first rise of TRIP that
stays high for the next 50 ns. At ff_cold the first TRIP from 0 V was
high for 75 ns (2.673 to 2.749 us), and the sequencer, which takes a TRIP
sampled high on two rising edges of CLKG in a row, sampled it once and
let it pass, as it should. It raised READY 158 ns after the next rise, at
2.805 us. The sequencer did what it is specified to do, and the
measurement did not follow its rule. The 400 ns longer settle wait moved
where the pump first reaches the trip point against the clock phase.

Fix. The testbench now takes as the first trip the first rise of TRIP
that is high at the next two rising edges of CLKG, which is the
sequencer's own rule, and counts the pulses before it. Note that this
changes a measurement after a miss.
