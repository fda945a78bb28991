=================
lumen-hyst budget
=================

1. Method
=========

CI must finish on a 2-core machine. Its cost is kept as a sum of counts times unit costs, with a margin of one third, and each unit cost is replaced by a measured one as soon as the part exists. Costs are given in core-minutes (user plus system CPU time), which carry over from the 8-core machine on which they were measured, and beside them the wall time of that machine.

2. Measured unit costs
======================

The measurements in the next table were taken on a clean clone at commit ce80e73 with ``/usr/bin/time``, running ``python3 -m lumen_hyst.cli build --views-only st_conventional`` and ``signoff run signoff/receivers.toml --only drc,lvs,pex,lef,original``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Item, per unit
     - Target
     - CPU
     - Wall (8 cores)
   * - Draw, extract and write views, one cell
     - 1 min
     - 0.20 min
     - 12 s
   * - signoff drc, lvs, pex, lef and original, one cell
     - 1.5 min
     - 0.69 min
     - 19 s

The spec bench and the extractor fault were measured at commit c4e065a in the same way, with ``signoff run signoff/receivers.toml --only spec`` (six runs of benches/st_conventional.sp with its post script, and the extraction they need) and ``--only faults``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Item, per unit
     - Target
     - CPU
     - Wall (8 cores)
   * - Spec bench run, one corner and temperature
     - 5 s
     - 3.2 s
     - 1.0 s
   * - Fault copy that runs a unit test only (thresholds_edges_swapped)
     - 3 min
     - 0.06 min
     - 3.4 s

Liberty and signoff's re-simulation of it were measured at commit 71367fb, with ``python3 -m lumen_hyst.characterise`` (st_conventional at both CI corners, on eight workers) and ``signoff run signoff/receivers.toml --only logic,arcs``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Item, per unit
     - Target
     - CPU
     - Wall (8 cores)
   * - Liberty, one cell at one corner (49 points and the leakage)
     - 2 min
     - 0.74 min
     - 14 s
   * - Logic and arc re-simulation by signoff, one cell at one corner
     - 1 min
     - 0.07 min
     - 2.8 s

About 5 s of the draw step is spent reading the kit's IO GDS for the template's edge bands. The kit's DRC takes most of the sign-off time and runs on several threads.

The whole of ``.ci/run`` on a clean clone at commit 71367fb, with an empty HOME, took 105 s on the same machine. Its steps are listed in the next table, as the script prints them.

.. list-table::
   :header-rows: 1
   :widths: 40 15

   * - Step
     - Wall (8 cores)
   * - setup (Python package and test runner)
     - 11 s
   * - tests (226 cases)
     - 26 s
   * - cells (draw, extract and write views of st_conventional)
     - 11 s
   * - characterise (signoff extract, Liberty at two corners, Verilog)
     - 36 s
   * - signoff run signoff/receivers.toml, with six bench runs and one fault copy
     - 21 s

3. Projection for the first release
===================================

The next table projects the first release from the counts of the plan. Items that are not built yet keep their target cost until they are measured.

.. list-table::
   :header-rows: 1
   :widths: 40 20 15 15

   * - Item
     - Count
     - Unit cost
     - Core-min
   * - Draw, extract and write views
     - 10 cells
     - 0.20 min (measured)
     - 2.0
   * - signoff drc, lvs, pex, lef, original
     - 10 cells and the ring segment
     - 0.69 min (measured)
     - 7.6
   * - Liberty
     - 8 logic cells times 2 corners
     - 0.74 min (measured)
     - 11.8
   * - Spec bench run
     - 8 cells times 2 corners times 3 temperatures
     - 3.2 s (measured)
     - 2.6
   * - Logic and arc re-simulation by signoff
     - 8 cells times 2 corners
     - 0.07 min (measured)
     - 1.1
   * - Fault copies that redraw and simulate
     - 2
     - 3 min (target)
     - 6.0
   * - Fault copy that runs a unit test
     - 1
     - 0.06 min (measured)
     - 0.1
   * - Receiver with out_core and a 50 mV reversal
     - 7 receivers times 2 corners times 3 temperatures
     - 6.5 s (target)
     - 4.6
   * - Fastest receiver output edge for out_core's Liberty
     - 7 receivers times 2 corners times 3 temperatures
     - 1 s (target)
     - 0.7
   * - Total
     -
     -
     - 36.5

With the margin of one third the total is 49 core-min, or 24 min on two cores, against the 60 minute limit. The Liberty measured here is for one six-transistor cell, and out_core, with its extra stages, will cost more. The ring segment is costed at one cell's sign-off, which its size will exceed, so it is measured when it is assembled.
