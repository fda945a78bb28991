===============
lumen-hyst flow
===============

1. Set-up and the CI flow
=========================

The flow draws, extracts, characterises and signs off every cell of the library from its source. It is driven by make targets, which call the lumen-hyst commands of section 2.

The machine must carry the ihp-sg13g2 kit under ``PDK_ROOT`` and the tools xschem, KLayout, Magic, Netgen, ngspice and ``signoff``. On first use, each make target runs ``make setup``, which installs any missing Debian packages and installs the package with its test runner into a virtual environment inside the clone (.venv). The Makefile and ``.ci/run`` use that environment only, so two clones never share an entry point and the system interpreter is left as it was. The two commands in the next table do all the set-up on a fresh machine.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Command
     - Result
   * - ``make``
     - the CI flow: every cell drawn, extracted and given its LEF, characterised, the short sizing sweep, the comparison at typ and 27 C, ``signoff run`` of every configuration with the pending list and the verdict lines, and then the check of every datasheet against this run
   * - ``make test``
     - runs the tests

``make`` checks each layout once, inside ``signoff run``, as CI does. The verdict lines of signoff/receivers.toml, signoff/out_core.toml and signoff/ring_segment.toml follow the rows of signoff/pending, and the line of the datasheet check comes last. ``make`` exits non-zero when any verdict is SIGNOFF FAIL, a run ends without a verdict or a datasheet disagrees with the run. Its time on a clean clone with two cores is given in the next paragraph.

On a clean clone at commit e9487bb, ``taskset -c 0,1 make`` with an empty HOME took 16 min 42 s of wall time and 29.4 core-min of CPU time, as ``/usr/bin/time`` reported it. Its steps are given in doc/budget.rst, section 2. The earlier runs below were made before the ring segment, the sweep, the comparison and the ring cells were added.

On a clean clone at commit 5cf7c22, ``taskset -c 0,1 make`` with an empty HOME took 7 min 59 s of wall time and 14.9 core-min of CPU time, as ``/usr/bin/time`` reported it. Of the wall time, the build took 20 s, the receivers' Liberty 212 s, the edge runs 12 s and out_core's Liberty 65 s, and set-up, ``signoff extract`` and the two sign-off runs took the remaining 170 s. The same flow at commit 931fffa had taken 6 min 3 s and 11.2 core-min, and the CPU time grew in the same proportion as the wall time, so the difference between the two runs lies in the machine's speed at the time. The ring segment's sign-off and the short sizing sweep, added since, cost about 7 and 2 core-min more, and the ring cells with their junction rows about 18 core-min more on eight cores at commit e669d56 (doc/budget.rst, section 2).

2. Make targets and commands
============================

Other targets are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Target
     - Result
   * - ``make setup``
     - the virtual environment .venv with the package and its test runner
   * - ``make netlist``
     - CDL of every schematic in build/cdl/
   * - ``make cells``
     - the interactive build of every cell, with the kit's DRC and LVS
   * - ``make ci-cells``
     - layout, extraction and LEF only, as in CI, where DRC and LVS run once inside ``signoff run``, then the layouts of the ring segment and the junction rows
   * - ``make characterise``
     - ``signoff extract`` of both configurations, Liberty of the receivers, the fastest receiver edges into out_core, then Liberty of out_core, all at both CI corners in build/lib/, and Verilog in build/verilog/
   * - ``make views``
     - replaces lef/, lib/ and verilog/ by their twins in build/ for a deliberate commit, once every twin is complete
   * - ``make signoff``
     - ``signoff run`` of signoff/receivers.toml, signoff/out_core.toml and signoff/ring_segment.toml, the pending list, then the verdict lines
   * - ``make sweep``
     - the Al-Sarawi sizing sweep over the α1 range of the paper "Accurate Analysis and Design of Integrated Single Input Schmitt Trigger Circuits" (Section 3.4), outside CI (doc/sweep.rst)
   * - ``make sweep-ci``
     - the short sweep of ``.ci/run``, four points with one past the finger limit, and the check of its table
   * - ``make compare``
     - the full comparison table at typ and slow, -40, 27 and 125 C, outside CI (doc/compare.rst)
   * - ``make compare-ci``
     - the comparison at typ and 27 C, as in ``.ci/run``
   * - ``make datasheet-check``
     - every datasheet against the tables of ``make compare-ci`` and ``make signoff`` (doc/compare.rst, section 3)
   * - ``make datasheets``
     - doc/datasheets/ from the full comparison and the last sign-off reports, the ring cells' from the sign-off reports alone
   * - ``make junctions``
     - schem/ring_junctions_*.sch, the rows of ring-cell junctions that the ring segment does not hold (doc/ring.rst, section 4), after the segment or a ring cell changes

The same steps are available as ``lumen-hyst netlist``, ``lumen-hyst build CELL [--views-only | --gds-only]``, ``lumen-hyst characterise [--config FILE]``, ``lumen-hyst edges``, ``lumen-hyst views``, ``lumen-hyst fit``, ``lumen-hyst sweep``, ``lumen-hyst compare`` and ``lumen-hyst datasheet``, and ``lumen-hyst junctions``, ``lumen-hyst ties`` and ``lumen-hyst decap`` serve the ring cells. ``lumen-hyst --help`` lists every command with a line on what it does. Every output goes under build/, which is never committed.

3. Job count and progress
=========================

One job count serves every parallel step. ``make JOBS=N`` passes ``--jobs N`` to build, characterise and edges, and JOBS and ``--jobs`` default to the cores that the process may use (``nproc``, which follows ``taskset``). A count of 0, a negative count or a non-number is refused. build runs up to N cells side by side and gives the kit's DRC of each its share of N as the thread count (``--mp``). Each layout is drawn with a temporary folder of its own, because the kit's PCell library writes and deletes a file of a fixed name in that folder as it loads. characterise and edges run N ngspice processes, each in a run folder of its own with one thread.

The long commands print a line as each step ends, flushed at once so that ``make | cat`` shows it then. The line gives the command, the elapsed time, the cell (and corner), the step and its status. Each command closes with a table of cell by step with the last status of each, and build, characterise and edges exit non-zero when a step fails.

4. Configurations
=================

The project needs the ``signoff`` command, which is installed with the machine and is not part of this repository. Only a run whose last line reads ``SIGNOFF PASS`` is signed off. The library is signed off in two configurations, because a Liberty library holds one supply voltage. signoff/receivers.toml holds the receivers and the ring cells, with iovdd as the corner's supply, and signoff/out_core.toml holds out_core, with vdd as the corner's supply and vio for its 3.3 V input. Each includes its locked limits (signoff/receivers.limits.toml, signoff/out_core.limits.toml). A third configuration, signoff/ring_segment.toml, signs off the cells together with the kit's pads (doc/ring.rst). The locked files are copies of the project's specification and are never edited here. ``.ci/run`` runs the three configurations whole and fails when any fails.

A run ends in one of the verdicts SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL and SIGNOFF ERROR, whose meaning for the library is given in README.md.

5. Checks left to other levels
==============================

The interactive build runs the kit's DRC without its density rules, as ``signoff run`` does for cells. A lone 20 by 180 um cell cannot meet the minimum metal and active densities (M1.j, M2.j, M3.k, M4.k, M5.k, TM1.d, AFil.g, GFil.g fail on st_conventional), which are met by the fill of the assembled ring and core. Antenna rules are not run, as in ``signoff run``.

The ring cells are proven beside sg13g2_IOPadAnalog, the receivers and out_core, but not beside the kit's other pad cells, its corner or its IO fillers, which the routed ring is to place. Their leakage leaves out the n-well junction, which the kit does not model, and the ESD stress on the decoupling capacitors' thick oxide, whose gates sit on the rails, is not checked (doc/design_review.rst, R26 and R29).
