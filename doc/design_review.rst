Design review
=============

The plan of korlin-boost was reviewed before design by reading and hand
calculation, against the specification and the kit's model files. The
thirteen findings below changed the plan. A second reading of the plan
gave four more cases, each of which was then simulated on the transistors
at one corner before it was accepted. Each section keeps the figures of
the runs of its time, which its rows name; the circuit has changed since,
and the README's table gives today's figures.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Plain cross-coupled stages at ss_cold stop each transfer at
       IN + abs(Vtp), about 0.4 V of charge, and start-up takes about 5 us.
     - serious
     - NMOS switch gates on bootstrap nodes of their own, PMOS gates from
       level shifters on OUT with kicked pull-downs, so that each transfer
       follows the charge law.
     - startup at ss_cold (startup_time row, 2.572 us), and
       model_agreement at tt (-1.57 %), whose model follows the charge law.
   * - 2
     - A re-enable with VOUT still charged runs the pump blind until the
       bias settles.
     - serious
     - Transfers need BIAS_OK as well as a low TRIP. The start-up kick also
       ties IN to E through the clamp pair, so the comparator decides from
       the first transfer, and BIAS_OK waits for IN to get there.
     - startup bench, which re-enables with VOUT charged at every corner and
       prints the worse start time and the overshoot. The level shifter of
       the sense switch is exercised by the same run at ss_cold.
   * - 3
     - The sequencer's flip-flops are clocked in shutdown, and d_cosim draws
       no supply current.
     - serious
     - The clock driver's first gate is opened by EN alone, and the
       sequencer runs on its gated clock CLKG, so nothing toggles in
       shutdown. The regulation and shutdown benches run the routed
       sequencer as kit transistor cells, so their supply currents include
       it.
     - shutdown_current row at every corner (16.6 nA at ff_hot, 2.1 to
       16.2 nA at the others), and supply_current (17.9 uA at tt, with the
       sequencer's clock gated off after READY).
   * - 4
     - The clamp loop was benched at plus and minus 1.1 uA and hid a margin
       of about 19 degrees at 100 nA.
     - serious
     - clamp_loop biases IN at plus and minus 100 nA about the trip. 200 fF on
       IN keeps gm/C_in of the amplifier below the clamp pole, and the
       output node is kept light so that the delay still meets its row. The
       bias lines carry 0.5 pF each, which ended TRIP chatter at ff_hot.
     - clamp_margin_sink and clamp_margin_source rows; the regulation
       transient at ff_hot was read for chatter (see the note on TRIP
       chatter).
   * - 5
     - The ripple budget left out the sense RC, the gate pipeline and the
       transfers needed to cross the trip.
     - serious
     - TRIP is sampled on both clock edges and each half-period is gated.
       An 80 fF capacitor across the SNS half of R_s lets the comparator
       see each transfer at once (failure note "Ripple and start-up at
       fs_hot: bursts too long for the comparator").
     - ripple row at every corner.
   * - 6
     - The no-load sawtooth breaks a final level taken from the last
       microsecond.
     - serious
     - Final is the mean over whole TRIP cycles, at least two, and start
       time is the last entry into 3% of it.
     - startup bench, and the pytest cases of measure.startup with a known
       sawtooth.
   * - 7
     - 50 Mohm beside IREF read as an offset of 18 nA.
     - serious
     - 1 Gohm beside the bench's current source, and the reference is the
       current that enters IREF.
     - comparator_offset, which prints the mean beside the 3-sigma figure.
   * - 8
     - The output budget was mis-added and the VDD term of E was the
       largest entry.
     - minor
     - R_c, matched to R_s, from a switched VDD into IN.
     - vout_mean at every corner, the skewed sf_cold and fs_hot among
       them.
   * - 9
     - The mirror device was unnamed.
     - minor
     - nfet_01v8, two L=16 devices in series a side, W*L 42 um2.
     - comparator_offset.
   * - 10
     - The clamp's current range was wrong (-1.7 to +1.5 uA).
     - minor
     - Mp and the amplifier source the range at every corner.
     - startup from 0 V prints the lowest IN voltage before the first trip
       (vin_min_v). A static sweep of the whole range is not run.
   * - 11
     - With the sense path open FAULT did not stop the pump, and VOUT reaches
       5.7 to 5.9 V at ff_hot.
     - minor
     - An output clamp of 5 V devices holds VOUT under 5 V. The sequencer
       raises FAULT 128 clocks after PUMP_EN and drops PUMP_EN, which stops
       the transfers and opens the sense switch.
     - sense_open bench at every corner: open_sense_vout (4.917 V worst, at
       fs_hot), sequencer_fault_no_trip (128 clocks),
       sequencer_fault_stops_pump and sequencer_no_ready. Over 40 mismatch
       samples at fs_hot, outside CI (make open-mismatch, run again on
       this circuit), the peak was 4.908 to 4.926 V.
   * - 12
     - The shutdown bench's starting state was undefined.
     - minor
     - VOUT precharged to 3.3 V with no DC load.
     - shutdown_current row.
   * - 13
     - The restoring inverter conducts all the time and took the total to
       30 to 35 uA.
     - minor
     - The amplifier and the first restoring inverter are current-starved
       through cascodes biased from comparator_bias.
     - supply_current row.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Case
     - Outcome
     - Test or run
   * - 1
     - With the sense path open at ff_hot, FAULT at 128 clocks comes too late
       to keep VOUT under 5 V.
     - The open-loop pump run at ff_hot (pump_open) reached 4.26 V at 5.2 us,
       slower than the plan's estimate, but without FAULT VOUT tends to
       5.9 V. The output clamp is off at 3.53 V: the DC sweep of the cell
       alone (design bench output_clamp, run with signoff sim) drew 2.7 nA
       there at ff_hot, and 8.6 uA at 4.5 V and 27 uA at 4.6 V.
     - sense_open at every corner, EN held for 10 us with the reference
       doubled, with the goal that VOUT stays at or under 5.0 V.
   * - 2
     - READY can latch on a TRIP that the comparator gives before it is
       biased.
     - Held: the start-up bench read the first trip at 0.70 V at tt. TRIP
       is now low until BIAS_OK, and BIAS_OK waits for the kick to end and
       for a delay that tracks the amplifier's slew (see the note on TRIP
       before settling).
     - startup, with the goal that VOUT at the first trip is at least
       3.069 V.
   * - 3
     - The enabled supply current row leaves out the sequencer.
     - Fixed: the regulation bench runs the routed sequencer as kit
       transistor cells at every corner, and its supply_ua includes it.
     - supply_current row, 17.9 uA at tt (24.0 uA before the sequencer's
       clock gates, 17.4 uA before the sequencer).
   * - 4
     - The sequencer's clock is gated by the enable that it generates.
     - Already handled: clock_driver has EN (first gate only) and PUMP_EN
       (transfers), and its gated clock CLKG is a port. In korlin_boost the
       sequencer runs on CLKG and drives PUMP_EN.
     - startup at every corner: sequencer_ready_delay and
       sequencer_ready_reenable (157 to 202 ns, each from the first TRIP
       that holds for a clock period), sequencer_ready_cleared and
       sequencer_no_fault.

Cases of the review of the first landing
----------------------------------------

The first landing was run outside its three locked corners and through a
re-enable after a longer gap. Each case below was mended at its cause.
Figures are from the schematic (`signoff sim`, one bench at one corner)
unless the row says otherwise; the sign-off run named in the README's
results table gives the final ones.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At sf, 1.62 V, -40 C the pump stalled at 2.70 V and TRIP never
       rose.
     - serious
     - Gate phases paired in the clock driver, so that no shifter input is
       restored before its kicked node; see the failure note "Pump stall at
       sf_cold: gate phases racing their kicked nodes".
     - Every row at sf_cold, now a locked corner.
   * - 2
     - At fs, 1.98 V, 85 C TRIP pulsed high for 20 ns as BIAS_OK rose,
       with VOUT at 1.08 V.
     - serious
     - The settle timer passes BIAS_OK to the comparator's output gate and
       to the clock driver only after eight edges of the gated clock, when
       the amplifier has settled at every corner.
     - first_trip_vout at every corner (3.287 V at fs_hot in `signoff run`,
       extracted core).
   * - 3
     - A re-enable after a 1 us gap with VOUT charged overshot to 3.55 V
       at tt and settled only at the sense current.
     - serious
     - The reference mirror's gate node settles for about 400 ns after IN
       leaves its shutdown clamp, and E drifted while the cascode lines
       settled. The settle timer holds every transfer for those 400 to
       450 ns, and the cascode replicas run at twice the current.
     - startup at every corner, which re-enables after the gap that the
       gap sweep found worst (`make reenable-gaps`, doc/reenable_gaps.md),
       and prints the overshoot.
   * - 4
     - At ss, -40 C with low RC and the reference doubled, the comparator
       reversed and held TRIP high with VOUT at 0.70 V.
     - serious
     - Input pair three times wider, with 200 fF on IN to keep the clamp
       loop's margin and a lighter output node.
     - clamp_polarity (clamp_range, -3.0 to +2.5 uA, no wrong step at any
       corner) and sense_open_trip (TRIP held low on the open-sense run).
   * - 5
     - measure.startup returned a segment's length when VOUT never
       settled in it.
     - serious
     - An unsettled segment is an error, and the bench prints no figure.
     - pytest cases in tests/test_startup.py.
   * - 6
     - At ss, 1.62 V, -40 C with low RC, start-up 3.67 us and ripple
       142 mV; at ff, 1.62 V, 85 C the unregulated output reached only
       3.53 V.
     - minor
     - PMOS switches narrowed to W=4 and the lower stage's shifter
       pull-ups weakened to 0.42/1, which frees the charge for 0.61 pF
       flying capacitors; see the failure note "Pump weak near 3.3 V:
       switch gates fed from the pumped outputs".
     - `make crossings` (doc/crossings.md).
   * - 7
     - Delay, clamp margin and offset left little room for extraction.
     - minor
     - Lighter output node, long clamp pair, and a comparator layout with
       IN kept away from the amplifier output. On the extracted core
       (`signoff run`) the delay is 51.4 ns at worst (fs_hot), the clamp
       margin 50.6 degrees at worst (tt, sourcing) and the offset -16.5 to
       +8.6 nA at 3 sigma.
     - comparator_delay, clamp_loop and comparator_offset on the extracted
       core.
   * - 8
     - No run showed the output trip point over mismatch.
     - minor
     - The trip point also moved by 0.38 V between sf_cold and fs_hot, from
       the amplifier threshold's skew. R_c now takes its supply through an
       lvt diode, which cancels the skew (3.215 to 3.413 V over the five
       corners in the trip_point testbench, extracted core).
     - trip_point at every corner and trip_point_mismatch (40 samples at
       tt).

Faults of the review of the changed plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A listed closed-loop wrapper would bring back the comparator's
       schematic.
     - serious
     - The comparator is drawn open-loop, with out and fb as ports, and
       korlin_boost and every core testbench tie them. No cell wraps it.
     - The netlist of each run (cells.spice) holds the extracted
       comparator.
   * - 2
     - A circuit fault in a drawn cell changes nothing that is simulated.
     - serious
     - The planted circuit fault sits in sense_switch, which stays
       schematic.
     - Fault rc_diode_gate_on_vss, caught by the trip_point row.
   * - 3
     - A model fault is refitted away by model_agreement.
     - serious
     - A project row, model_start_time, holds the model's own start-up
       to 4 us at tt, beside model_agreement.
     - Fault small_flying_cap (a flying capacitor drawn 7.5 um square),
       caught by model_start_time at 5.586 us in the CI run of commit
       1eebe04 (5.161 us before the sixteen-clock settle timer, 5.086 us
       with a 16 us pump run, 5.111 us before the sequencer),
       while model_agreement was still met.
   * - 4
     - The routed sequencer must exist before sign-off.
     - serious
     - `make sequencer` runs the flow script into build/sequencer/
       before sign-off, and .ci/run calls it before `make test`. The
       sequencer_flow bench runs the same script in its own folder.
     - .ci/run. The whole-pump benches include the routed netlist from
       build/sequencer/, as kit cells or through d_cosim, so none can run
       without it.
   * - 5
     - CI judged only one configuration, so DRC and LVS never gated.
     - serious
     - `make test` runs `signoff run` on every configuration in signoff/.
     - .ci/run.

Cases of the review of the build of the whole specification
-----------------------------------------------------------

The build that met every row of the specification was read again cell by
cell and run outside CI. The cases below that concern the clamp, the
reference, the measurements and the pump's open-circuit level were mended
at their cause. The bias start-up whatever the supply order belongs to the
supply-order work, and its runs are still to come. Figures are from the `signoff run` of the clean-clone
CI run of commit 4b7c733, with the core extracted, unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The open-sense bench never opens the sense path, and the clamp never
       acts in it.
     - serious
     - A clamp that acts (case 2). The sense_cut testbench is written from
       sense_open and the top cell with R_s cut at SNS and the reference at
       1 uA.
     - sense_cut_vout, now once at fs_hot, in the pump's strongest mode
       (4.803 V); in the CI run of commit 5419362, before it was cut to
       one corner for CI time, 4.649 to 4.803 V over the five corners,
       highest at fs_hot. sense_open and its rows stay at every corner.
   * - 2
     - The clamp's threshold was a ratio of two leakages (48 nA at 3.3 V at
       fs_hot, nothing below 5.5 V at ss_cold).
     - serious
     - A res_xhigh_po divider of VOUT, switched off in shutdown, compared
       with the bandgap's 1.2 V on RREF_P by a gate, drives a 5 V NMOS
       shunt (failure note "Referenced output clamp: comparator stalled at
       sf_cold").
     - clamp_threshold (4.658 to 4.664 V), clamp_threshold_mismatch
       (4.552 to 4.771 V at 3 sigma), clamp_leak, clamp_response and
       clamp_sink at every corner; fault clamp_tap_one_unit, caught by
       clamp_threshold.
   * - 3
     - Shutdown left out the reference current, about 1 uA.
     - serious
     - Enable switches at the mirror's sources, and every bench takes its
       reference from a kit-device model of the bandgap's output, whose
       current into IREF the supply and shutdown figures add (failure note
       "Reference mirror sinking its copy in shutdown").
     - shutdown_current at every corner (17.0 nA at worst, ff_hot, the
       current into IREF included); reference_release and bias_startup at
       every corner.
   * - 4
     - The pump reaches about 80% of its ideal open-circuit level.
     - serious
     - The loss at sf_cold was taken apart mechanism by mechanism: the
       level shifters' gate and crowbar charge from the stage outputs cost
       836 of its 1020 mV (failure note "Pump at 80% of its open-circuit
       level: the shifters' charge from OUT"). The PMOS gates are now kicked
       nodes restored to OUT, and a second bank joins the regulation bank
       from PUMP_EN until READY.
     - open_fraction at every corner (0.950 to 0.961, both banks, schematic);
       startup_time_stretch met at every corner (1.440 to 2.171 us), and at the seven
       crossings (`make crossings`, at most 2.271 us); second_bank_boost and
       second_bank_idle; fault boost_bank_inverted.
   * - 5
     - The bias start-up is a one-shot, so with EN high while VDD ramps
       nothing starts the multiplier.
     - serious
     - Still to come with the supply-order work.
     - Still to come: supply_ramp and supply_dip testbenches.
   * - 6
     - With the pump idle and VOUT at 3.3 V at fs_hot, the leakage-ratio
       clamp drained VOUT to 0.39 V within 9 us.
     - minor
     - The referenced clamp has no latch: its shunt draws under 1 nA at
       4.3 V and releases below its threshold.
     - clamp_leak at every corner (0.17 to 0.95 nA).
   * - 7
     - measure.regulation fell back to the whole window with fewer than
       two TRIP cycles.
     - minor
     - It refuses, and the testbenches run long enough for two (failure
       note "Too few TRIP cycles in the regulation window").
     - tests/test_regulation.py; vout_mean at no load at every corner,
       and supply_current.
   * - 8
     - The open_sense_vout row said 10 us where the testbench runs 7.5 us.
     - minor
     - The row says 7.5 us.
     - signoff/korlin_boost.toml.
   * - 9
     - BIAS_OK rises while the multiplier overshoots to 125 to 192% of its
       final current.
     - minor
     - Left as it is and said in comparator_bias: BIAS_OK ends the kicks,
       and the settle timer's sixteen clocks give the settled bias.
     - bias_startup at the five corners (BIAS_OK 78 to 196 ns after EN,
       `signoff sim`, extracted core).
   * - 10
     - The no-load sawtooth reaches 147 mV at fs_hot, which no row judges.
     - minor
     - The regulation bank is 0.31 pF, sized from the ripple at fs_hot with
       the higher open-circuit level.
     - regulation at no load prints ripple_mv (92.7 mV at fs_hot), judged by
       no row.
   * - 11
     - The p-well to deep n-well junctions are capacitance only.
     - minor
     - Kept as capacitance in the pump, because the kit's pw2dn model
       stalls the transient (its series resistance is divided by the area).
       A plain diode with the model's other parameters behind the p-well's
       resistance, and the kit's vertical PNP for the substrate share, give
       the forward current at start-up, noted beside the junction in
       pump_stage.
     - `make well-junction` (benches/well_junction.sp, page "Forward p-well
       junctions at start-up"): the two upper switch p-wells carry 16 to
       173 pC forward at a start from 0 V, 15 to 169 pC of it into the
       substrate, peaking at 2.8 mA, against 66 pC delivered.
   * - 12
     - On a fresh clone `make startup` and `make test` stopped, because
       only .ci/run drew the core and routed the sequencer.
     - minor
     - Both targets depend on the GDS, the routed netlist and the Python
       environment, each made from its sources.
     - `make startup` on a fresh clone with an empty HOME (4.4 minutes,
       every row of the bench met at tt); .ci/run.
   * - 13
     - At fs_cold the output plus the trip point's spread came within 7 mV
       of 3.531 V.
     - minor
     - None here.
     - `make crossings` on the circuit of commit c8193ad (doc/crossings.md):
       3.473 V after enable and 3.434 V at the trip, both at fs_cold
       (3.488 V after enable on commit 8b5055c, before the second bank).
   * - 14
     - The output clamp's shunt loop oscillated while sinking (-57 to -109
       degrees).
     - minor
     - A current-mirror detector leaves VOUT the only high-impedance node.
     - shunt_margin rows, 5 to 50 uA, every corner, 51 to 87 degrees
       (CI run of commit a85ae65).
   * - 15
     - Comparator clamp loop without margin at the trip; TRIP toggled on
       slow crossings.
     - minor
     - Smaller restoring-inverter cascodes no longer kick VCN and VCP.
     - trip_loop, every corner: 24 to 74 degrees, one TRIP edge
       (CI run of commit 0eeea5e).

Faults of the review of the plan for the 3.9 V level and the referenced clamp
-----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - One bank of flying capacitors cannot meet both the 3.9 V start-up
       and the 3.3 V ripple.
     - serious
     - A regulation bank of 0.31 pF and a second bank of 0.61 pF that the
       sequencer's BOOST runs from PUMP_EN until READY, latched in the
       clock driver between transfers. The 3.9 V level, at which the
       second bank is to run too, is still to come.
     - At 3.3 V: startup_time at every corner (1.440 to 2.171 us) and ripple at
       5 uA (41.7 to 87.6 mV); pump_open's second-bank rows; fault
       boost_bank_inverted, caught by second_bank_idle. At 3.9 V: still to
       come.
   * - 2
     - The sequencer could not see the settle timer's release.
     - serious
     - Still to come with the 3.9 V level.
     - Still to come: level_change and the sequencer's testbench cases.
   * - 3
     - A clamp referenced to a copy of IREF follows the doubled reference.
     - serious
     - The clamp's reference is the bandgap voltage on RREF_P, which a
       gate senses, and nothing that the sense path or IREF does moves it.
     - open_sense_vout at every corner (4.786 V at worst, fs_hot) and
       sense_cut_vout at fs_hot; clamp_threshold.
   * - 4
     - The mirror's enable broke the shutdown testbench and the charged
       re-enable.
     - serious
     - The bandgap's output is a pfet_01v8_lvt mirror from a supply of its
       own, read as it enters IREF. The mirror's gate is buffered from IREF
       by a kick until BIAS_OK, and the settle timer counts sixteen clocks
       (failure note "Reference not settled at the comparator's release").
     - shutdown_current; reference_release at every corner
       (+0.02 to +0.15 %); the startup testbench's re-enable.
   * - 5
     - The CI time did not close.
     - serious
     - Regulation runs the sequencer through d_cosim, and the supply row
       has a testbench of its own at tt with the sequencer as transistor
       cells. With the second bank every whole-pump run grew by about half,
       so sense_cut now runs once, at fs_hot in the strongest mode, as the
       plan had it, and the first enable of startup, the regulation runs,
       the supply run and pump_open were cut to what their windows need.
     - The clean-clone .ci/run with an empty HOME: 32.1 minutes on
       commit 4b7c733 (1472 s of rows, 399 s of faults), over the
       30-minute limit (failure note "CI time with the second bank"). The
       run of commit 5419362, with sense_cut at every corner and the longer runs,
       took 45.5 minutes (spec 1888 s, faults 794 s). Before the second
       bank, 24.9 minutes on commit 1eebe04.
