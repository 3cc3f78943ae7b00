Enable sequencer
================

The enable sequencer is a small block of logic (rtl/korlin_sequencer.sv)
clocked by the gated clock CLKG, which runs at 20 MHz only while EN is
high. It lets the pump run after enable, reports the first trip of the
comparator as READY, and stops the pump with FAULT when no trip comes.
It contains 16 flops: two for EN, three for TRIP, a 7-bit counter, and
PUMP_EN, READY, FAULT and BOOST, and two clock gates: one stops every
flop's clock once READY or FAULT is set, the other clocks the counter
only on the edges on which it counts.

Ports
-----

======= ========= ==========================================================
Port    Direction Description
======= ========= ==========================================================
clk     input     CLKG from the clock driver, 20 MHz while EN is high
en      input     the macro's EN pin, unsynchronised
trip    input     TRIP from the comparator, asynchronous
pump_en output    transfers allowed, and the sense switch closed
ready   output    the output has reached its trip point since enable
fault   output    no trip within 128 clocks of PUMP_EN
boost   output    second bank of flying capacitors on, from PUMP_EN to READY
======= ========= ==========================================================

Operation
---------

EN low clears every flop at once, because CLKG has already stopped. The
clear is released through two flops on CLKG, and PUMP_EN rises on the
next edge. TRIP passes two synchronising flops, and a first trip needs
the synchronised TRIP high on two edges in a row, so a TRIP pulse shorter
than one clock period is never a first trip. READY rises on the fourth
edge after TRIP rises and holds until EN falls.

While PUMP_EN is high and READY is low, the counter counts clocks. If
PUMP_EN has been sampled high on 128 edges without a first trip, FAULT
rises and PUMP_EN falls on that edge. This stops the transfers and opens
the sense switch until EN falls. After READY the counter stops and the
pump keeps running under the comparator.

BOOST rises on the edge that raises PUMP_EN and falls on the edge that
sets READY, so the second bank of flying capacitors helps only to bring
the output up. FAULT takes it low together with PUMP_EN. BOOST has a flop
of its own rather than being the AND of PUMP_EN and not READY, because EN
low clears both flops at once and the AND could pulse while they fall.

Once READY or FAULT is set, no flop can change again until EN falls and
clears them, so the sequencer stops its own clock. A clock gate, the
kit's sky130_fd_sc_hd__dlclkp_1 (a latch that takes its enable while
CLKG is low, and an AND), passes CLKG to the flops only while READY and
FAULT are both low. Because the enable is taken while the clock is low,
the gated clock never carries a cut pulse: the edge that sets READY is
the last one the flops see. EN low clears READY and FAULT, which opens
the gate again for the next enable. A second gate of the same cell takes
CLKG to the counter only on the edges on which it counts (PUMP_EN high,
no READY, no first trip and the count short of its end), which stands in
for an enable multiplexer on each of its seven flops. Both gates are one
module of the RTL (korlin_sequencer_clock_gate), which instantiates the
cell under ``SYNTHESIS``, defined by the flow's Yosys front end, and holds
the same latch and AND for simulation. Without the gates the flops and
their clock tree switched on every edge of CLKG for as long as EN was
high (see the failure note "The sequencer drew its supply after READY: an
ungated clock").

=========================== =============================================
Event                       Clock edge, counted from the first CLKG edge
=========================== =============================================
clear released              2
PUMP_EN and BOOST rise      3
FAULT rises, PUMP_EN falls  131, with no trip
=========================== =============================================

Verification
------------

========================= ===================================== =========================================
Bench                     Command                               Figure
========================= ===================================== =========================================
sequencer                 ``python3 -m sequencer.bench``        failures, counted checks that failed
sequencer_reset           ``python3 -m sequencer.reset``        unknown_outputs after reset
sequencer_flow            ``flow/sequencer/run.sh FOLDER``      setup_slack_ns, hold_slack_ns,
                                                                route_violations
========================= ===================================== =========================================

The testbench (tb/korlin_sequencer_tb.sv) runs in Verilator around the
real-number model, model/korlin_boost_model.sv, with CLKG gated from a
20 MHz clock as the clock driver gates it. It is built once and run four
times:

- startup: start-up from 0 V, with READY on the fourth edge after the
  model's TRIP and VOUT above 3.069 V by then, then a re-enable with
  VOUT charged, then three TRIP pulses of 49 ns (forced in place of the
  model's TRIP) that must not set READY, and a TRIP of three clocks that
  must.
- enable_drop: EN falls 20 clocks into a start, after which every output
  must be low, and the next enable must reach READY.
- no_trip: the model's trip point is set to 100 V, as with an open sense
  path. FAULT must rise after exactly 128 clocks of PUMP_EN, PUMP_EN and
  BOOST must fall with it and stay low, and VOUT must stay under 5 V.
- boost: with TRIP forced, BOOST must rise with PUMP_EN on the third CLKG
  edge, fall on the READY edge, stay low when TRIP falls again, and rise
  again on the next enable.

Every run also checks that no output moves while EN is low, and that
BOOST equals PUMP_EN and not READY halfway through every clock period.
The reset test (tb/korlin_sequencer_reset_tb.sv) runs in Icarus on the
RTL and on the routed netlist in the kit's functional cell models with
unit delays, and counts the outputs that are ever x or z after EN is
driven low.

The planted fault tests/faults/sequencer_counter_127.patch ends the count
one clock short, and the sequencer bench must fail with it.

Place and route
---------------

``make sequencer`` takes the RTL through the stock OpenROAD flow on
sky130hd into build/sequencer/ (about a minute on two cores). The flow
repairs two corners together, with a 5% derate on a 50 ns clock.

======================= ===================================================
Setting                 Value
======================= ===================================================
slow corner             sky130_fd_sc_hd__ss_100C_1v60
fast corner             sky130_fd_sc_hd__ff_n40C_1v95
clock uncertainty       0.5 ns setup, 0.1 ns hold
hold and setup margin   0.1 ns and 0.2 ns of repair
output delay            10 ns
clock tree buffers      sky130_fd_sc_hd__clkbuf_1 and clkbuf_2 only
port buffers            none (``DONT_BUFFER_PORTS``)
die                     60 um by 60 um, wide enough for one met5 strap
======================= ===================================================

The clock tree synthesis may use only the two smallest clock buffers.
With the flow's default list it built the tree of the 15 flops from
three clkbuf_8 cells, whose switched capacitance the supply pays for on
every edge. The ports meet the macro's own cells a few micrometres away,
so the flow puts no buffer on them.

EN and TRIP are false paths, since each meets a synchroniser first. The
recovery and removal of the clear from the EN synchroniser are timed.
The script prints the worst slack of either corner from a per-corner
report written at the end of the flow (6_corner_slack.rpt), checks it
against the flow's own worst slack in 6_report.json, and takes the
detailed-route violations from 5_2_route.json. It fails when a report is
missing or can't be read.

The same script writes the two views of the routed netlist that the
whole-pump benches include, described below.

In the macro
------------

The top cell (cells/korlin_boost.spice) instantiates korlin_sequencer on
CLKG, EN and TRIP. PUMP_EN drives the clock driver's transfer enable and
the sense switch, BOOST switches in the pump's second bank of flying
capacitors, and READY and FAULT are pins of the macro. EN itself
opens only the first clock gate, and the bias, the settle timer and the
output clamp.

Each whole-pump bench includes one of two views of the routed netlist,
both written by ``make sequencer``:

================== ============================================ ===================================
View               File in build/sequencer/                     Benches
================== ============================================ ===================================
kit transistors    korlin_sequencer.spice                       regulation, shutdown
d_cosim on Icarus  korlin_sequencer_cosim.spice and .vvp        startup, sense_open, model
================== ============================================ ===================================

The transistor view is the routed netlist as a subcircuit of
sky130_fd_sc_hd cells (tap and fill cells left out), followed by the kit's
SPICE of each of the 14 kinds of cell it uses. Because regulation and
shutdown run it at every corner, the supply_current and shutdown_current
rows include the sequencer's logic.

The d_cosim view runs the same routed netlist in Icarus, in the kit's
functional cell models with a unit delay of 1 ns, behind adc_bridge inputs
at VDD/2. Its outputs reach the analog cells through sky130_fd_sc_hd__buf_2
cells of the kit. The port order of the d_cosim vectors is read from the
routed module, since Icarus hands over inputs and outputs in port-list
order.

Note these simulation details:

- ngspice lowers the transient truncation tolerance from 7 to 1 for any
  circuit with XSPICE devices, which made the whole pump about three times
  slower. The d_cosim benches set ``xtrtol=7``, the value every other bench
  runs with.
- The RTL can't stand in for the routed netlist in d_cosim. Its
  asynchronous clear is an edge in simulation, so with EN low from time
  zero and CLKG stopped its flops stay unknown and PUMP_EN never rises. The
  cell models clear on the level, as the silicon does.
- The regulation, startup and sense_open benches solve with KLU, which
  gives the same solution to rounding in about two thirds of the time.
  The shutdown bench keeps the default solver: with KLU its operating
  point at fs_hot landed on the kilovolt solution of the sense chain.

Results
-------

Each figure below comes from the ``signoff run signoff/korlin_boost.toml``
inside the CI run on a clean clone of commit 0eeea5e, which ended
SIGNOFF PASS, with the project's
model/korlin_boost_model.sv for the sequencer bench.

=============================== ======= ========================================
Row                             Limit   Result
=============================== ======= ========================================
sequencer_bench                 0       0 failures of 58 checks
sequencer_reset                 0       0 unknown outputs, RTL and routed netlist
sequencer_setup_slack           0 ns    37.347 ns (slow corner)
sequencer_hold_slack            0 ns    0.098 ns (fast corner)
sequencer_route_violations      0       0
=============================== ======= ========================================

The routed netlist has 53 cells of 15 kinds, 732 transistors, among them
two sky130_fd_sc_hd__dlclkp_1 clock gates and nine clkbuf_2 in the clock
trees of CLKG, the gated clock and the counter's clock. In the whole pump the same
run gave, over the five locked corners:

=============================== ============ ===============================
Row                             Limit        Result
=============================== ============ ===============================
sequencer_ready_delay           100-225 ns   153.2 to 200.7 ns
sequencer_ready_reenable        100-225 ns   161.7 to 201.3 ns
sequencer_ready_cleared         0.3 V        under 0.1 uV
sequencer_no_fault              0.3 V        under 0.1 uV
sequencer_fault_no_trip         127.5-128.5  128 clocks at every corner
sequencer_fault_stops_pump      0.1 V        under 0.05 mV
sequencer_no_ready              0.3 V        under 0.1 uV
supply_current                  40 uA        24.8 uA at tt, IREF included
shutdown_current                500 nA       2.6 to 25.5 nA, IREF included
=============================== ============ ===============================

The first two and the two after them come from the startup bench, the next
three from sense_open, all with the d_cosim view. The last two come from
the supply and shutdown benches with the transistor view. At ff_hot the sequencer
drew 10.0 nA in shutdown (a ``signoff sim`` of shutdown with a supply
source for each block, before the TRIP and BIAS_OK pull-ups went to
L=0.25 and before the clock gates; the total was then 122.3 nA, and is
17.0 nA now, with the current into IREF counted). The startup bench times each READY delay from the first TRIP
that stays high for a clock period, the sequencer's first trip. In an
earlier run, on the re-enable at tt, a 36 ns TRIP pulse came first, and
READY rose 301.5 ns after it (see the failure note "READY late on
re-enable: a TRIP pulse shorter than a clock"). In this run one such pulse
came first, on the re-enable at tt, and READY rose 301.4 ns after it and
191.7 ns after the first trip.

In a sequencer bench run of the build before the sixteen-clock settle timer, the model, at its typical parameters, reached READY
from 0 V with VOUT at 3.339 V, and with no trip VOUT rose no higher
than 4.407 V before FAULT stopped the pump.

The same ``signoff run`` applies the planted fault
(tests/faults/sequencer_counter_127.patch) to a copy and reports it caught
by the sequencer_bench row with 2 failures (FAULT after 127 clocks, and
one PUMP_EN edge too few).

The routed netlist was also simulated in ngspice at tt (1.8 V, 27 C)
with TRIP held low, EN rising at 100 ns and CLKG starting at 125 ns. With
a maximum step of 0.2 ns, PUMP_EN rose at 226 ns, and FAULT rose and
PUMP_EN fell at 6.626 us, 128 clocks later. Note that the step matters.
The same deck with a 1 ns step and no step limit put FAULT two clocks
early, and the 0.2 ns run showed a 0.53 V spike on READY at 229 ns that a
0.05 ns run over the first 400 ns did not. A bench that simulates this
netlist alone must limit its step to avoid such false results. In the
whole pump, the clock driver's and the pump's own edges keep the step
short. The sense_open deck, which holds TRIP low by its weak reference,
counted 128 clocks to FAULT at tt both in its d_cosim view and with the
transistor view swapped in, run at ``tran 1n 7.5u``.
