========================
lumen-hyst design review
========================

1. Findings on the plan
=======================

The plan was reviewed before any cell was drawn, and each finding was given a fix and a test or run that must cover it. The next table keeps them with their present state. A finding whose covering part is not built yet says which part will cover it, and its open rows stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - out_core built like the kit's LevelDown lets a fast 3.3 V edge couple through the gate-drain overlap of the first thick-oxide inverter. The thin-oxide gate node reached 1.44 V for a 0.1 ns edge and 1.33 V for 1 ns (tt, -40 C), over the 1.32 V limit.
     - high
     - Two thick-oxide inverters on vdd ahead of any thin-oxide gate, with node capacitances sized for the fastest Liberty edge. Stress is taken at that edge and with a receiver driving. At ff it is reported against the kit's 1.5 V maximum.
     - Not covered yet. The spec row out_core_thin_oxide_stress covers it once out_core is drawn, at both CI corners and three temperatures.
   * - R2
     - The kit's IO cells tap the substrate from both iovss and vss. A cell that continues those bands extracts vss equal to iovss, and LVS fails against a schematic that keeps them apart.
     - high
     - iovss and vss are one substrate ground in every schematic that carries the bands. Only iovdd and vdd stay apart.
     - st_conventional draws both bands tied to their rails, and its schematic joins iovss and vss through ptap1 devices to sub!, as the kit's netlists do. The kit's LVS (``lumen-hyst build st_conventional``) and ``signoff run`` (check lvs) pass on it. The ring segment's LVS is not run yet.
   * - R3
     - A planted cut of the Steyaert feedback contact that runs the whole build fails inside the build's own LVS, and a crash is no catch. With three or more fingers M5 has two drains, and one cut leaves it at half strength.
     - high
     - The fault's build redraws only the GDS, and M5 has at most two fingers. Whether signoff simulates a spec row on a layout that fails LVS is tried first.
     - Not covered yet. The fault st_steyaert_drain_cut lands with st_steyaert.
   * - R4
     - With vdd at 1.2 V in out_core's configuration, signoff drives A from 0 to 1.2 V, and the rise delay differs ninefold from a 3.0 V drive at ss and 125 C.
     - high
     - A's drive is declared with ``levels`` at vio, and the characteriser reads the same entry.
     - Not covered yet. Signoff's logic and arcs checks on out_core cover it once out_core and its configuration exist.
   * - R5
     - With A on the pad side, no wire can reach it past the rails (Metal3 to TopMetal1 from y = 7 to 178 um), and a receiver's Y cannot reach out_core's A.
     - high
     - A and Y are Metal2 pins at the top edge with a Metal3 stub, like padres and p2c.
     - st_conventional's A and Y run on Metal2 to y = 180 um with Metal3 stubs. ``signoff run`` (check lef) passes, and tests/test_lef.py fails a pin that does not reach the top edge. The ring segment's LVS, which proves the wiring from padres to A and from Y to out_core, is not run yet.
   * - R6
     - Writers that write straight into the committed folders make ``[[rebuilt]]`` compare a file with itself, and leave the locked Liberty paths under build/lib empty.
     - high
     - Every writer writes under build/. ``make views`` copies the views for a deliberate commit, and ``[[rebuilt]]`` pairs each committed folder with its build/ twin.
     - The LEF writer writes build/lef, and ``[[rebuilt]]`` pairs lef/ with it (check rebuilt passes). Liberty and Verilog follow with the characteriser.
   * - R7
     - The full library overruns CI on a 2-core machine (126 to 134 core-min) before signoff's second DRC and LVS pass. A fixed 1 ps step made one Liberty point take 14 s.
     - high
     - CI draws and extracts only and leaves DRC and LVS to signoff. Liberty is at most 7 by 7 with adaptive steps. The budget is a sum of measured unit costs with a one-third margin.
     - .ci/run builds with ``--views-only``, so each layout is checked once, inside ``signoff run``. doc/budget.rst holds the measured unit costs. The Liberty grid is not built yet.
   * - R8
     - The sweep's alpha range asks for a 0.14 um PMOS, which pmosHV silently draws at 0.30 um, and an 0.18 um NMOS, which the models do not cover. The sweep ran no DRC.
     - medium
     - The reference device keeps every width at or above 0.30 um. Sizes are checked before drawing, an illegal point is an error row, and every legal point passes DRC and LVS.
     - The generators refuse a finger width outside 0.30 to 10 um or a length under the device minimum before drawing (tests/test_sizes.py, one case just past each limit). The sweep and its error rows are not built yet.
   * - R9
     - The kit's receiver and out_core drive a 1.2 V output that never crosses half of iovdd, so the extractor reports no crossing and ``compare`` fails on its first run.
     - medium
     - Each measured output has a stated reference supply, and crossings and margins refer to it.
     - Not covered yet. The threshold extractor and its test on a 1.2 V output come with st_conventional's bench.
   * - R10
     - The circuit area in the figure of merit included the template's guard bands, so every receiver had the same area.
     - medium
     - The generator keeps the template's bands apart from the circuit, and area excludes them. The sum of W times L is reported beside it.
     - The bands of st_conventional are drawn only in 2.5 um stubs at each side, apart from the circuit. The area figure and its unit test come with ``compare``.
   * - R11
     - Group 1 had to pass before ring_filler and ring_tap were drawn, but the ring segment that proves every junction contained them.
     - low
     - The ring segment grows with the groups. Group 1's holds the pad cell, the three group-1 receivers, out_core and a kit filler in both flips.
     - Not covered yet. The ring segment and signoff/ring_segment.toml are on the pending list.
