Start-up stretch row at sf_cold and ss_cold: analysis and attempts
==================================================================

The stretch row asks for start-up within 2.5 us. It was missed at 1.62 V
(3.596 us at sf_cold and 2.946 us at ss_cold in the CI run of commit
3724b5f) until the pump was given kicked PMOS gates and a second bank of
flying capacitors that runs from PUMP_EN until READY. With both, the
``signoff sim`` runs of the startup testbench (extracted core, routed
sequencer through d_cosim) gave 2.171 us at sf_cold, 1.947 us at ss_cold
and 1.440 us at fs_hot. The figures at every corner are in the datasheet,
from the CI run that the README names.

Analysis
--------

The settle timer's sixteen clocks (750 to 800 ns) come first, and no
transfer runs in them, so the pump has about 1.5 us at sf_cold to bring
VOUT from its idle level to 3.2 V. The charge law VOUT = V_open (1 -
exp(-t / tau)) with tau = N C_L / (2 f C_fly) (N = 2, C_L = 20 pF,
f = 20 MHz) sets what that needs.

With one bank of 0.61 pF flying capacitors, tau was 1.64 us. The level
shifters that drove the PMOS switch gates drew their gate and crowbar charge
from the pumped outputs, so V_open was only 3.84 V at sf_cold, 0.79 of
3 VDD (page "Pump at 80% of its open-circuit level: the shifters' charge from
OUT"). VOUT then had to climb to 85% of its open-circuit level, about
1.9 tau. In the open-loop pump bench VOUT reached 3.2 V 2.757 us after
enable at sf_cold, already past 2.5 us without any wait.

A larger flying capacitor for all time traded the binding ripple row at
fs_hot for the stretch row, because the ripple at 5 uA grows with C_fly and
with the headroom V_open - 3.3 V, both largest at fs_hot.

Attempts with one bank
----------------------

Each attempt changed one thing in a copy of the design before the TRIP
and BIAS_OK pull-ups went to L=0.25 and before the settle timer went from
eight to sixteen clocks, and ran ``signoff sim signoff/korlin_boost.toml
startup --corner sf_cold`` and ``signoff sim signoff/korlin_boost.toml
regulation --corner fs_hot --at iload=5u`` (extracted core).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Start-up at sf_cold (us)
     - Ripple at fs_hot, 5 uA (mV)
     - Outcome
   * - As built then: C_fly 17.5 x 17.5 um, 0.61 pF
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
     - slower, because the wider PMOS gates took more charge from OUT
       through the level shifters on every edge
   * - 3. Upper stage's shifter pull-ups W=1 (was 2), less crowbar charge from VOUT
     - 3.121
     - 136.8
     - 76 ns faster, still over 2.5 us

A bound, not an attempt at the design: with C_fly 21 x 21 um (about
0.88 pF) the start-up at sf_cold was 2.245 us (same command).

What met the row
----------------

Two changes, each at its cause.

1. The level shifters were replaced by kicked PMOS gates, restored to OUT
   and kicked 0.9 VDD below it from the gate-phase drivers on VDD. The
   open-circuit level at sf_cold went from 0.79 to 0.95 of 3 VDD with both
   banks (pump_open, ``open_fraction``, schematic).
2. The pump has two strengths. The regulation bank (12.5 x 12.5 um,
   0.31 pF) is sized from the ripple at fs_hot, which the higher open-circuit
   level would otherwise raise. The second bank (17.5 x 17.5 um, 0.61 pF)
   joins it on the sequencer's BOOST output, from PUMP_EN until READY, and
   the clock driver switches it between its own transfers. Start-up runs on
   0.92 pF, so tau is about 1.1 us.

With both, the ripple at fs_hot and 5 uA was 87.6 mV (``signoff sim
signoff/korlin_boost.toml regulation --corner fs_hot --at iload=5u``,
extracted core) against 137.3 mV before.
