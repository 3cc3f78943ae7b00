Start-up stretch row at sf_cold and ss_cold: analysis and attempts
=================================================================

The stretch row asks for start-up within 2.5 us. The ``signoff run`` of
the last CI run (extracted core, routed sequencer through d_cosim) gave
3.596 us at sf_cold and 2.946 us at ss_cold, and met it at tt (2.393 us),
ff_hot (2.092 us) and fs_hot (1.842 us). The binding row, 4 us, is met at
every corner. The row stays on signoff/pending with 3.596 us as its best
figure.

These figures are about 400 ns longer than those of the analysis and the
attempts below (3.197 us at sf_cold, 2.571 us at ss_cold), because the
settle timer now waits sixteen clocks instead of eight, so that the
reference mirror is settled when the comparator is released (see the page
"Reference not settled at the comparator's release"). No transfer runs in
that wait, so the analysis holds with the wait 400 ns longer.

Analysis
--------

The waits are not the limit. In the open-loop pump bench at sf_cold
(``signoff sim signoff/korlin_boost.toml pump_open --corner sf_cold``,
schematic), where BIAS_OK is held high and TRIP low, so that the pump runs
from the first clock after enable, VOUT reached 3.2 V 2.757 us after enable
and 3.743 V at 5.2 us. In the whole pump at sf_cold (last ``signoff run``)
VOUT reached 3.2 V 3.02 us after EN. The whole pump adds the settle
timer's wait (eight clocks then, 400 to 450 ns), in which no transfer runs, and the
sense and clamp loads. With no wait at all the pump alone is already past
2.5 us.

The charge law VOUT = V_open (1 - exp(-t / tau)) with tau = N C_L / (2 f
C_fly) = 1.64 us (N = 2, C_L = 20 pF, f = 20 MHz, C_fly = 0.61 pF) passes
through both points with V_open of 3.90 to 3.93 V (worked by hand from the
two figures). At 1.62 V the output has to climb to about 85% of its open-circuit level, so the start
time is tau ln(V_open / (V_open - 3.29 V)), about 1.9 tau. The start-up
time falls roughly as 1 / C_fly, as attempt 1 and the bound below show.

The ripple at 5 uA rises with C_fly, most at fs_hot, where V_open is about
5.1 V (model fit at fs_hot, ``signoff sim signoff/korlin_boost.toml model
--corner fs_hot``) and every transfer moves VOUT furthest. There the ripple
was 137.3 mV against its binding 150 mV in the ``signoff run`` of the
last CI run (133.1 mV in the run before, which differed only in the
sequencer's clock gates and in numerical detail; the peak to peak of a
pulse-skipping pump moves by a few millivolts with any such change). A
larger capacitor for all time therefore trades the binding ripple row for
the stretch row, and the supply range (1.62 against 1.98 V) with the
skewed corners sets how far apart the two ends lie.

Attempts
--------

Each attempt changed one thing in a copy of the design as it stood before
the TRIP and BIAS_OK pull-ups went to L=0.25, and ran ``signoff sim
signoff/korlin_boost.toml startup --corner sf_cold`` and ``signoff sim
signoff/korlin_boost.toml regulation --corner fs_hot --at iload=5u``
(extracted core). The as-built row comes from the ``signoff run`` of that
design; the pull-up change then moved the start-up at sf_cold by under
1 ns and the ripple at fs_hot by 0.5 mV.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Start-up at sf_cold (us)
     - Ripple at fs_hot, 5 uA (mV)
     - Outcome
   * - As built: C_fly 17.5 x 17.5 um, 0.61 pF
     - 3.197
     - 132.6
     - stretch missed
   * - 1. C_fly 19 x 19 um, 0.72 pF, in both stages
     - 2.721
     - 160.3
     - stretch still missed, binding ripple row missed
   * - 2. Switches wider: NMOS W=8 (was 5), PMOS W=6 (was 4), junctions scaled
     - 3.270
     - 131.6
     - slower, so the transfers are not limited by the switches'
       resistance; why it is slower was not probed
   * - 3. Upper stage's shifter pull-ups W=1 (was 2), less crowbar charge from VOUT
     - 3.121
     - 136.8
     - 76 ns faster, still over 2.5 us. READY came 351 ns after the
       re-enable's first TRIP edge; the bench then timed READY from the
       first edge, before it took the first TRIP that holds for a clock
       period, and this attempt was not run again

A bound, not an attempt at the design: with C_fly 21 x 21 um (about
0.88 pF) the start-up at sf_cold was 2.245 us (same command). Between
this and attempt 1, the row needs about 30 to 40% more flying capacitance
at sf_cold than the ripple at fs_hot allows.

What would reach it
-------------------

A pump whose strength during start-up differs from its strength in
regulation: a third pair of flying capacitors, about 0.25 pF a phase in
each stage, driven only until READY, with its capacitor and gate phases
gated in the clock driver. That is a change of the architecture (the clock
driver, both pump stages, the sequencer's ports and the model's pump), and
it is not built. Until then the row stays open, now at 3.596 us.
