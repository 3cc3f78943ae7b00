Core layout
===========

The four leaves of the core (sense_resistor, reference_mirror,
comparator_bias and comparator) are drawn by one script, layout/core.py,
straight from klayout.db with the layer numbers of the PDK's KLayout tech
files. The kit's own device generators are not used. Each leaf is written
to build/gds/CELL.gds with its top cell named as the subcircuit, and no
GDS is committed.

.. image:: layout_core.png
   :alt: sense_resistor, reference_mirror, comparator_bias and comparator, left to right

Building and checking
---------------------

You draw the leaves and the picture above with::

    make layout          # build/gds/*.gds
    make layout-plot     # doc/layout_core.png

Each leaf has its own configuration of kind analog, signoff/CELL.toml,
with a copy of the five locked corners (signoff/core_corners.toml), DRC in
the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen,
extraction and one row on the leaf alone. Run one of them with
``signoff run signoff/CELL.toml``, and write the extracted netlist that the
benches simulate with ``signoff extract signoff/CELL.toml CELL``
(build/extracted/CELL.spice). The main configuration lists the four GDS
files as the layouts of its cells, so every bench of the pump simulates the
extracted leaves (capacitance only). ``make test`` runs every configuration
in signoff/.

Devices
-------

Every device is drawn by a small helper:

* MOSFET: one or more fingers, each gate contacted 0.25 um beyond the
  diffusion on the side away from the rail, strapped in li to a gate
  column beside the first source. A pfet_01v8_lvt is the plain pfet_01v8
  with lvtn 0.18 um around its gate. Long gates are contacted at their
  left end.
* Poly resistor unit: 0.35 um poly with the POLYRES marker over exactly
  its length l, 0.19 by 2.0 um contact slots, and URPM (res_xhigh_po) or RPM
  (res_high_po) with PSDM and NPC over the whole row. Magic extracts these
  as res_xhigh_po_0p35 and res_high_po_0p35, which the simulated models
  define as the generic device at w=0.35, so the schematics keep the
  generic names and lengths.
* cap_mim_m3_1: capm on a met3 bottom plate, met4 top plate, and the top
  plate taken to a met3 island 1.2 um clear of the bottom plate.
* Taps: p+ tap strips under the VSS rails and n+ tap strips under the VDD
  rails. Only VSS taps the substrate.

The MOSFET cells share one arrangement. The NMOS row sits on its VSS rail
with its met2 tracks below it, and the PMOS row sits under its VDD rail
with its tracks above it. Every pin runs straight in met1 to its net's
track or to the rail, and met3 risers, each standing near its net's pins,
join the nets that both rows need. The script draws each cell twice: the
first drawing gives the stretch of x that each net needs on its track, and
the second puts nets whose stretches never meet on one track. In
comparator_bias the two res_high_po strings (Rb and Rok, four units each)
lie flat under the NMOS tracks, and in the comparator the nets between its
stages run in met2 over the rails, between the two rows (see Comparator
below).

A later size change in comparator_bias or comparator is a one-line edit of
its device table in layout/core.py (W, L and nets, and in the comparator
the column and the number of fingers). The devices are placed in table
order, and in the comparator the devices of one column share their x, so
a longer gate moves the devices after it and keeps each pair aligned.

Matching
--------

The sense resistor has two rows of 12 res_xhigh_po units (w=0.35, l=40.6,
300 kohm) with a dummy unit tied to VSS at both ends of each row:

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
   * - upper
     - dummy s c s c r s c r s c s c dummy
   * - lower
     - dummy c s c s r c s r c s c s dummy

R_s (s, 10 units) and R_c (c, 10 units) alternate, and the four R_r units
(r) take the same places in both rows, so all three strings share one
centroid. Each string runs in series through its units, with the links on
met2 tracks above, between and below the rows. R_s and R_c start on the
tracks above the upper row and end on the tracks below the lower row,
where a met3 riser beside the array joins them at IN.

The 80 fF cap_mim_m3_1 across the first five R_s units sits above the
array. Its bottom plate drops in met3 to SNS at the left end of the upper
track, and its top plate runs in met4 to a met3 riser right of the IN riser
that comes down to s5, the link where R_s changes rows. That link is the
only net on its track in the middle channel, so it can be reached from the
side without crossing another net.

The reference mirror's matched pair is one run of nfet_01v8 (w=1.3, l=16):
dummy, A1, B1, B2, A2, dummy. A is the diode side and B the output side, 1
the device at the drain end of each series pair and 2 the one at its enable
switch, so both sides share one centroid. The dummies have gate, drain and
source on VSS. The two enable switches, the kick logic and the NMOS half
of the kick buffer follow the pair in the same row, and the buffer's PMOS
mirrors sit in a row of their own above it. The two res_high_po units of
the diode connection lie along x under the channel, joined at their far
heads, and each near head rises in met3 to its own track.

Comparator
----------

Each NMOS of the clamp pair, the amplifier, the first restoring inverter
and the BIAS_OK gate sits under its PMOS partner, at the x given in the
table. The nets IN, fb, out, rst, tripb and TRIP run in met2 between the
rows, each along its own stretch of x, and the script stops if two of them
overlap. The four cascodes are drawn as two fingers around one drain,
which halves the drain diffusion on out and rst. IN is kept away from out,
because every femtofarad between them is multiplied by the amplifier's
gain (see the note on the comparator delay on the extracted core). The
200 fF input capacitor (10 by 10 um) lies under the IN pins. The ports out
and fb are separate nets in the layout, and every instance ties them
together one level up.

Results
-------

The figures below come from the extracted layouts unless a row is marked
as the schematic's. DRC, LVS and the leaf's own row come from ``signoff run
signoff/CELL.toml``, and the wiring capacitance from ``signoff extract``
(capacitance of the net's wiring to every other net, device capacitance not
included).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - DRC
     - LVS
     - Row, worst corner
     - Wiring on IN and out
   * - sense_resistor
     - 15.1 x 108.9
     - 1641
     - clean
     - match
     - R_s/R_r 2.4980 at fs_hot (2.475 to 2.525)
     - IN 1.6 fF; s5 14 fF, of which 3.7 fF to SNS
   * - reference_mirror
     - 137.2 x 18.7
     - 2571
     - clean
     - match
     - 0.9975 at ss_cold (0.99 to 1.01)
     - OUT 1.18 fF
   * - comparator_bias
     - 134.0 x 41.0
     - 5489
     - clean
     - match
     - 4.14 uA supply at tt (at most 5 uA)
     - none
   * - comparator
     - 22.9 x 24.3
     - 557
     - clean
     - match
     - threshold 0.439 of VDD at sf_cold (0.4 to 0.6)
     - IN 16.6 fF besides the 200 fF MIM, out 2.7 fF, fb 0.85 fF

The R_s/R_r ratio lies between 2.4980 and 2.4981 at the five corners,
against 2.5 for the unit counts, because R_s (2.4 V across 10 units) and
R_r (1.2 V across 4) sit at different voltage coefficients. The row's
limits are 1% either side of the unit-count ratio. Of the wiring on the
comparator's IN, 13.7 fF is to VSS, 0.16 fF to fb and 0.03 fF to out.

The supply limit of comparator_bias is its 5 uA line in the supply budget
of the korlin-boost architecture (section Budgets) and is judged at tt, as
the specification states the supply current. The first drawing of the
widened amplifier missed it (6.59 uA) because the replica that sets E
copied the whole amplifier; the replica is now a third of it (see the note
on the comparator bias over its supply budget).

Every bench of the main configuration simulates the extracted leaves, and
the README's results table gives their figures at the five corners from one
``signoff run``, whole pump included. The cost of extraction was measured
earlier, on the circuit before the amplifier replica went to a third and
before the speed-up capacitor across R_s, with ``signoff sim`` one corner at
a time on a copy of signoff/korlin_boost.toml and on a copy without the
leaves' layouts: comparator_delay was 32.0, 46.1, 35.7, 41.2 and 46.0 ns
extracted against 27.8, 41.3, 31.3, 36.4 and 41.2 ns on the schematic (tt,
ss_cold, ff_hot, sf_cold, fs_hot), and the sourcing clamp margin at tt
50.2 degrees against 52.6. The trip point at tt moved by 1 mV
(3.273 V extracted, 3.272 V on the schematic).

Planted fault
-------------

tests/faults/layout_open_rs_unit.patch leaves the entry head of the sixth
R_s unit (the first of the lower row) off its track, which opens R_s.
signoff/sense_resistor.toml lists it as a fault that LVS must catch, and
``signoff run signoff/sense_resistor.toml`` reports it caught by LVS.
