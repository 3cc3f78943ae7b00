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

The sense resistor has two rows of 13 res_xhigh_po units (w=0.35, l=40.6,
300 kohm) with a dummy unit tied to VSS at both ends of each row:

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
   * - upper
     - dummy s c s c r s c s c r s c s dummy
   * - lower
     - dummy c s c s r c s c s r c s c dummy

R_s (s, 11 units) and R_c (c, 11 units) alternate, and the four R_r units
(r) take the same places in both rows. Each string runs in series through
its units, with the links on met2 tracks above, between and below the
rows.

The reference mirror is one row of nfet_01v8 (w=1.3, l=16): dummy, A1, B1,
B2, A2, dummy. A is the diode side and B the output side, 1 the device at
the drain end of each series pair and 2 the one at VSS, so both sides
share one centroid. The dummies have gate, drain and source on VSS.

Comparator
----------

Each NMOS of the clamp pair, the amplifier, the first restoring inverter
and the BIAS_OK gate sits under its PMOS partner, at the x given in the
table. The nets IN, fb, out, rst, tripb and TRIP run in met2 between the
rows, each along its own stretch of x, and the script stops if two of them
overlap. The four cascodes are drawn as two fingers around one drain,
which halves the drain diffusion on out and rst. IN is kept away from out,
because every femtofarad between them is multiplied by the amplifier's
gain (see the note on the comparator delay on the extracted core). The 50 fF input
capacitor lies under the IN pins. The ports out and fb are separate nets
in the layout, and every instance ties them together one level up.

Results
-------

All figures below come from the extracted layouts. DRC, LVS and the leaf's
own row come from ``signoff run signoff/CELL.toml``, and the wiring
capacitance from ``signoff extract`` (capacitance of the net's wiring to
every other net, device capacitance not included).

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
     - 15.9 x 100.7
     - 1600
     - clean
     - match
     - R_s/R_r 2.7477 (2.7225 to 2.7775)
     - IN 7.2 fF
   * - reference_mirror
     - 108.0 x 4.9
     - 530
     - clean
     - match
     - 0.9974 at ss_cold (0.99 to 1.01)
     - OUT 0.66 fF
   * - comparator_bias
     - 134.4 x 41.0
     - 5506
     - clean
     - match
     - 3.82 uA supply at tt (at most 5 uA)
     - none
   * - comparator
     - 24.4 x 18.3
     - 447
     - clean
     - match
     - threshold 0.438 of VDD at sf_cold (0.4 to 0.6)
     - IN 8.2 fF besides the 50 fF MIM, out 3.2 fF, fb 0.95 fF

The R_s/R_r ratio lies between 2.7477 and 2.7479 at the five corners,
against 2.75 for the unit counts, because R_s (2.4 V across 11 units) and
R_r (1.2 V across 4) sit at different voltage coefficients. The supply
limit of comparator_bias is its 5 uA line in the supply budget of the
korlin-boost architecture (section Budgets) and is judged at tt, as the
specification states the supply current.

The core benches of the main configuration, run one corner at a time with
``signoff sim`` on a copy of signoff/korlin_boost.toml, simulate the
extracted mirror, bias and comparator:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Limit
   * - comparator_delay (ns)
     - 40.7
     - 61.4
     - 34.8
     - 47.5
     - 43.0
     - at most 60
   * - clamp_margin_sink (deg)
     - 57.5
     - 67.8
     - 50.7
     - 64.4
     - 53.2
     - at least 45
   * - clamp_margin_source (deg)
     - 52.8
     - 66.3
     - 46.4
     - 61.9
     - 51.4
     - at least 45
   * - bias_startup (ns)
     - 201
     - 241
     - 181
     - 219
     - 196
     - at most 500

comparator_offset gave -18.4 nA (mean minus 3 sigma of 40 fixed-seed
samples at tt) against 30 nA. comparator_delay misses the specification at
ss_cold (61.4 ns, 54.5 ns on the schematic), and that row stands in
signoff/pending.

The whole-pump benches, run the same way at tt with the four extracted
leaves and the rest on the schematic, gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at tt
   * - regulation, no load
     - mean output 3.298 V, ripple 67 mV, supply current 13.5 uA
   * - regulation, 5 uA
     - mean output 3.284 V, ripple 66 mV
   * - startup
     - start-up 2.14 us, final output 3.298 V, output at the first trip 3.325 V

The shutdown and sense_open benches, and the whole-pump benches at the
other corners, were not run on the extracted core here.

Planted fault
-------------

tests/faults/layout_open_rs_unit.patch leaves the entry head of the sixth
R_s unit off its track, which opens R_s. signoff/sense_resistor.toml lists
it as a fault that LVS must catch, and ``signoff run
signoff/sense_resistor.toml`` reports it caught by LVS.
