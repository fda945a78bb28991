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

The three receivers of group 1 were measured at commit b2a6329 in the same way, each on its own where the command allows it: ``python3 -m lumen_hyst.cli build --views-only CELL``, the characteriser's jobs of one cell at both CI corners on eight workers, and ``signoff sim signoff/receivers.toml CELL`` for the six bench runs of one cell (with the extraction they need). The per-cell costs are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Item, per unit
     - Target
     - st_conventional
     - st_steyaert
     - st_alsarawi
   * - Draw, extract and write views, one cell
     - 1 min
     - 0.17 min
     - 0.17 min
     - 0.19 min
   * - Liberty, one cell at one corner (49 points and the leakage)
     - 2 min
     - 0.72 min
     - 0.60 min
     - 1.91 min
   * - Spec bench run, one corner and temperature
     - 5 s
     - 3.2 s
     - 2.6 s
     - 6.5 s

out_core and the runs that set its fastest transition were measured at commit 8ea5132: ``python3 -m lumen_hyst.characterise --config signoff/out_core.toml`` took 0.99 core-min for each corner, ``python3 -m lumen_hyst.edges`` 20 s of CPU for its 18 runs (1.1 s a run, against a target of 1 s), and ``signoff sim signoff/out_core.toml out_core`` 6.9 s for each of its six bench runs.

st_alsarawi costs the most to characterise and to bench, because ngspice takes small steps on its inner rails vn and vp, which move slowly through every edge. The signoff checks were measured once for all three cells together: ``signoff run signoff/receivers.toml --only drc,lvs,pex,lef,original`` took 0.83 core-min, or 0.28 min a cell, and ``--only logic,arcs`` took 0.45 core-min, or 0.08 min a cell at one corner. The whole of ``.ci/run`` on a clean clone at commit b2a6329, with an empty HOME, took 10.0 core-min and 191 s on eight cores.

About 5 s of the draw step is spent reading the kit's IO GDS for the template's edge bands. The kit's DRC takes most of the sign-off time and runs on several threads.

With out_core and its own sign-off added, the whole of ``.ci/run`` on a clean clone at commit 24fb411, with an empty HOME, took 13.8 core-min and 280 s on eight cores. Its steps are listed in the next table, as the script prints them.

.. list-table::
   :header-rows: 1
   :widths: 40 15

   * - Step
     - Wall (8 cores)
   * - setup (Python package and test runner)
     - 10 s
   * - tests (287 cases)
     - 45 s
   * - cells (draw, extract and write views of four cells)
     - 37 s
   * - characterise (signoff extract of both configurations, Liberty of three receivers, 18 edge runs, Liberty of out_core, Verilog)
     - 134 s
   * - signoff run signoff/receivers.toml, with 18 bench runs and two fault copies
     - 38 s
   * - signoff run signoff/out_core.toml, with six bench runs
     - 16 s

The main job of the README, ``make``, runs the same flow as ``.ci/run`` without the tests. On a clean clone at commit 931fffa, ``taskset -c 0,1 make`` with an empty HOME took 363 s and 11.2 core-min on two cores. Its steps are listed in the next table, from the times that each command printed. The same run at commit 5cf7c22, whose flow is the same, took 479 s and 14.9 core-min, so the cost of one run can vary by a third with the speed of the machine.

.. list-table::
   :header-rows: 1
   :widths: 40 15

   * - Step
     - Wall (2 cores)
   * - build of four cells, two side by side
     - 20 s
   * - Liberty of three receivers at both corners
     - 156 s
   * - 18 edge runs
     - 7 s
   * - Liberty of out_core at both corners
     - 46 s
   * - set-up, ``signoff extract`` and both sign-off runs, with 24 bench runs and three fault copies
     - 134 s

The faults check of that run took 19 s of wall time on two cores for its three faults, two of which redraw st_steyaert and simulate it again, so a redrawing fault costs at most 0.32 core-min.

The ring segment, three lanes of the kit's pad, a receiver and out_core, was measured with ``/usr/bin/time`` on six cores (``taskset -c 0-5``). The items are listed in the next table. The layout checks were run at commit 2e436cd and the bench at commit 8f44da1, whose layout is the same. The bench runs all lanes in one deck, so its cost is given for the deck and for one lane.

.. list-table::
   :header-rows: 1
   :widths: 46 12 14 14

   * - Item
     - Target
     - CPU
     - Wall (6 cores)
   * - ``signoff run signoff/ring_segment.toml --only drc,lvs,pex``
     - 0.28 min
     - 3.5 min
     - 93 s
   * - ``signoff run signoff/ring_segment.toml --only spec``, nine runs of the reversal bench and the extraction they need
     - 2.9 min
     - 3.2 min
     - 72 s
   * - One run of the reversal bench, three lanes
     - 19.5 s
     - 15.0 to 25.8 s
     -
   * - The same, a lane and corner point
     - 6.5 s
     - 5.0 to 8.6 s
     -

The single runs are the decks that signoff wrote for typ at 27 C, slow at 125 C and fast at -40 C, run alone on one core with ``ngspice -b``, twice each. They took 15.2 to 18.6 s, 15.0 to 15.9 s and 24.4 to 25.8 s, and the spread between repeats of one deck shows how much the machine's speed varied. About 180 of the segment's 248 devices are the fingers of the pads' clamps, so most of each time step is spent in the pads. The kit's DRC of the whole segment takes most of the layout checks, about 100 s of wall time on several threads.

The whole of ``.ci/run`` with the ring segment, on a clean clone at commit 8f44da1 with an empty HOME and six cores, took 24.4 core-min and 468 s. Setup took 20 s, the tests 66 s, the cells 19 s, characterisation 177 s and the three sign-off runs 186 s.

The sizing sweep of ``.ci/run`` was measured with ``taskset -c 0,1 /usr/bin/time make sweep-ci`` at commit 5ce947a. It fits both devices, draws three legal points, runs the kit's DRC and LVS, Magic and the DC bench on each, writes the error row of the fourth, and checks the table. It took 88 s of wall time and 2.1 core-min on two cores, two points side by side and the third alone. The full sweep of twelve points runs outside CI, and its cost is given in doc/sweep.rst (4 min 11 s and 7.9 core-min on two cores at commit d63ad2a, against a target of 10 min).

The comparison of ``.ci/run`` was measured with ``taskset -c 0,1 /usr/bin/time make compare-ci JOBS=2`` on the compare code of commit c49db85. It runs seven rows (three receivers alone, each with out_core, and the kit's receiver) at typ and 27 C, each with its DC sweeps, a 10 MHz run and six runs of the rate search, and then checks the four datasheets. It took 86 s of wall time and 2.5 core-min on two cores, or 0.35 core-min a row. The full table of ``make compare``, 42 points with ten runs of the rate search each, runs outside CI. ``taskset -c 0-3 /usr/bin/time make compare JOBS=4`` at commit c49db85 took 275 s of wall time and 15.7 core-min on four cores, Its hand values add twelve square-law fits, which ended within the first 6 s of the run. tests/test_compare_agreement.py, which draws and extracts st_conventional and out_core and simulates them beside the kit's receiver, took 41 s of wall time and 0.8 core-min on two cores at commit c75107f (``taskset -c 0,1 /usr/bin/time python -m pytest -q tests/test_compare_agreement.py``).

The ring cells of group 2 were measured at commit e669d56. ``signoff run signoff/ring_segment.toml`` on eight cores, with the segment's ring cells and the six junction rows of 82 cells, took 463 s of wall time and 20.1 core-min, against 6.7 core-min for the segment alone before. signoff checks all seven layouts with one run of the kit's DRC on one thread, which took 455 s of the wall time, while Magic's extraction of the rows took 23 s for each receiver's and out_core's row, 37 s for the pad row and 57 s for the row of ring cells (``signoff extract signoff/ring_segment.toml CELL``). The same junctions in one row of 79 cells took 410 s to extract at commit 7241caa, which is why they are split. ring_tap's bench takes 25 s of CPU a run, 16 s for the resistance extraction of its four nets and 8 s for their solution, and the fillers' benches about 1 s. The ring_tap fault runs that bench again at all six points. The items are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 46 12 14 14

   * - Item
     - Target
     - CPU
     - Wall (8 cores)
   * - ``signoff run signoff/ring_segment.toml``, segment, six junction rows and the reversal bench
     - 
     - 20.1 min
     - 463 s
   * - One run of ring_tap's bench
     - 5 s
     - 25 s
     - 
   * - One run of a filler's bench
     - 5 s
     - 1 s
     - 

The whole of ``.ci/run`` on a clean clone at commit e669d56, with an empty HOME and eight cores, took 57.0 core-min and 1262 s, against 39 core-min and 724 s at commit adcee02. Setup took 35 s, the tests 260 s, the cells 19 s, characterisation 112 s, the sweep 127 s, the comparison 42 s and the three sign-off runs 666 s, of which the receivers took 210 s, out_core 14 s and the segment 443 s.

The main job was measured again on two cores at commit e9487bb, which has three receivers, out_core, the three ring cells, the ring segment with its six junction rows, the short sweep, the comparison and the datasheet check. On a clean clone with an empty HOME, ``taskset -c 0,1 /usr/bin/time -v make`` took 16 min 42 s of wall time and 29.4 core-min (1681 s of user and 82 s of system time), so the two cores were busy 88 % of the time. The steps that print their own elapsed time are listed in the next table. The rest of the wall time, 647 s, went to set-up, ``signoff extract`` of both library configurations, the three sign-off runs and the datasheet check, of which the datasheet check took about 1 s.

.. list-table::
   :header-rows: 1
   :widths: 40 15

   * - Step
     - Wall (2 cores)
   * - build of seven cells, the segment and six junction rows, two side by side
     - 46 s
   * - Liberty of three receivers at both corners
     - 140 s
   * - 18 edge runs
     - 8 s
   * - Liberty of out_core at both corners
     - 40 s
   * - short sizing sweep
     - 78 s
   * - comparison at typ and 27 C
     - 43 s

At the same time, ``.ci/run`` ran on a second clean clone of commit e9487bb with an empty HOME on the six other cores (``taskset -c 2-7``). It passed in 15 min 31 s of wall time and 40.0 core-min, with 1359 tests. Its steps took 25 s for setup, 211 s for the tests, 23 s for the cells, 91 s for characterisation, 90 s for the sweep, 29 s for the comparison, 461 s for the three sign-off runs and 1 s for the datasheet check.

3. Projection for the first release
===================================

The next table projects the first release from the counts of the plan. Items that are not built yet keep their target cost until they are measured. The Liberty cost of the receivers still to come is the mean of the three measured receivers, and the bench cost of every cell the mean of the four measured cells.

.. list-table::
   :header-rows: 1
   :widths: 40 20 15 15

   * - Item
     - Count
     - Unit cost
     - Core-min
   * - Draw, extract and write views
     - 11 cells
     - 0.19 min (measured)
     - 2.1
   * - signoff drc, lvs, pex, lef, original
     - 11 cells
     - 0.28 min (measured)
     - 3.1
   * - signoff drc, lvs and pex of the ring segment and the junction rows
     - 177 placed cells (the segment's 19 and the rows' 82 now; 43 and 134 with seven lanes)
     - 0.167 min a placed cell (16.9 core-min measured on 101, less the reversal bench)
     - 29.6
   * - Liberty of the receivers
     - 7 receivers times 2 corners
     - 1.08 min (mean of three measured)
     - 15.1
   * - Liberty of out_core
     - 2 corners
     - 0.99 min (measured)
     - 2.0
   * - Spec bench run
     - 8 cells times 2 corners times 3 temperatures
     - 4.8 s (mean of four measured)
     - 3.8
   * - Ring cells' bench runs
     - 3 cells times 2 corners times 3 temperatures
     - 25 s for ring_tap, 1 s for a filler (measured)
     - 2.7
   * - Logic and arc re-simulation by signoff
     - 8 cells times 2 corners
     - 0.08 min (measured)
     - 1.3
   * - Fault copies that redraw and simulate
     - 4
     - 0.32 min (measured bound)
     - 1.3
   * - ring_tap fault, its bench at six points
     - 1
     - 2.6 min (measured)
     - 2.6
   * - Fault copies that run a unit test
     - 2
     - 0.06 min (measured)
     - 0.1
   * - Lane of the reversal bench, with its share of the extraction
     - 7 lanes times 3 corners times 3 temperatures
     - 7.1 s (measured mean on three lanes)
     - 7.4
   * - Fastest receiver output edge for out_core's Liberty
     - 7 receivers times 2 corners times 3 temperatures
     - 1.1 s (measured)
     - 0.8
   * - Sizing sweep in CI, three drawn points and one error row
     - 1
     - 2.1 min (measured)
     - 2.1
   * - Compare in CI, typ and 27 C, six runs of the rate search
     - 15 rows (7 receivers alone, 7 with out_core, the kit's receiver)
     - 0.35 min a row (measured on seven)
     - 5.3
   * - Tests
     - 1
     - 4.3 min (measured)
     - 4.3
   * - Total
     -
     -
     - 83.6

With the margin of one third the total is 111 core-min, or 56 min on two cores, against the 60 minute limit, so the first release leaves almost no room. The junction rows and the segment take a third of it, and signoff runs their DRC on one thread, so about 8 min of it cannot share the second core. The CI subset of ``make corners`` is not built yet and is not in the table. The redrawing faults are costed at the bound of section 2, because signoff does not report the time of each fault copy. The segment's lanes and the junction rows of the group-3 receivers are costed at the measured rate of the present cells, although the pads cost more than the rest.
