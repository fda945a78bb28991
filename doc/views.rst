================
lumen-hyst views
================

1. Liberty
==========

``lumen-hyst characterise [--config FILE]`` reads the corners, cells, port biases and input levels of a configuration (signoff/receivers.toml unless given) and runs ngspice on the netlists that ``signoff extract`` writes in build/extracted, with the kit's models at each corner's process, temperature and supplies. The port biases of the configuration serve both this command and signoff's own logic and arcs runs, so that the vdd rail sits at vcore in both. The runs are spread over the job count (doc/flow.rst, section 3), each worker with a run folder of its own and one ngspice thread. One library a corner is written to build/lib/CONFIG/CORNER/. A library is named as the kit names its sg13g2_io libraries, by corner, core supply, IO supply and temperature (lumen_hyst_receivers_slow_1p08V_3p0V_125C). Every receiver carries the cell_footprint "receiver", so that a timing tool can swap one for another where the ring allows, and out_core carries a footprint of its own. For out_core the same entries drive A between 0 and vio and hold iovdd at vio, so its Liberty, Verilog and signoff's re-simulation all see a 3.3 V input on a 1.2 V library.

The input is a straight ramp whose 10 to 90 % time is the table's transition, and every run drives A up and down once, so each point gives both edges. Delays run from 50 % of A to 50 % of Y and transitions from 10 to 90 % of Y. A Schmitt trigger switches at its threshold rather than at 50 % of the input, so a slow falling input gives a long delay and a threshold below the midpoint can give a slightly negative one. The grid starts with five transitions from 0.1 ns (for out_core, from the fastest receiver edge of doc/benches.rst, section 10) to 100 ns and five loads from 5 to 500 fF, evenly spaced in log, and gains a point on each side of the sharpest bend along each axis where the delay or transition tables depart from a straight line by more than 2 %, to at most 7 by 7. Pin capacitance is the charge drawn from the input source over one edge divided by the swing, averaged over the grid. Internal energy is the energy from each supply over each edge, less its leakage and, on a rising output, the C V^2 that charges the load from the output's supply, and each supply above ground has an internal power group of its own.

2. Agreement of the Liberty figures
===================================

The figures that signoff only compares within a factor are checked against a second measurement in tests/test_characterise_agreement.py. On the schematic of st_conventional at ss, 3.0 V and 125 C, with a 0.562 ns transition and 50 fF, the characteriser's own decks and ngspice's measure in a deck of different timing agree within 0.2 % on pin capacitance, leakage in both states and the energy of each edge (commit 71367fb). The test allows 2 %. A load energy taken on the wrong edge would move each edge by 0.45 pJ, three times the 0.14 pJ of the edge with A rising.

3. Verilog
==========

The characteriser writes one Verilog model a cell to build/verilog/. The Verilog models take their specify delays from the typical Liberty at the grid point nearest 1 ns and 100 fF. A ring cell has no logic, and its model is a module of four inout rails (doc/cells.rst, section 2).

4. LEF
======

The LEF of each cell is written from its layout and the template by lumen_hyst/lef.py into build/lef/. A receiver and out_core are macros of CLASS PAD on the site sg13g2_ioSite, 180 um tall. Their pins A and Y are Metal2 wires that run to the top edge with a Metal3 stub, as p2c and padres of the kit's pad cells do. The supply rails are pins on each metal from Metal3 upwards on which the template draws them, up to TopMetal2 for iovdd and iovss and up to TopMetal1 for vdd and vss. A cell with no signal pin, such as a ring cell, is CLASS PAD SPACER, as the kit's fillers are. The rest of the metal is given as obstructions, and each Via1 and Via2 array is blocked as one box around its cuts rather than cut by cut.

5. Committed views
==================

Every writer writes under build/, which is not committed. ``make views`` replaces lef/, lib/ and verilog/ by their twins in build/ for a deliberate commit, once every twin is complete. The committed folders are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Folder
     - Contents
   * - lef/
     - one LEF a cell, the ring cells included
   * - lib/receivers/typ, lib/receivers/slow
     - the Liberty library of the receivers at each CI corner
   * - lib/out_core/typ, lib/out_core/slow
     - the Liberty library of out_core at each CI corner
   * - verilog/
     - one Verilog model a cell, the ring cells included

The ``[[rebuilt]]`` entries of signoff/receivers.toml and signoff/out_core.toml pair each committed folder with its build/ twin, and CI characterises afresh before ``signoff run``.
