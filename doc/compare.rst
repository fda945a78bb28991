=====================
lumen-hyst comparison
=====================

1. Compare command
==================

``lumen-hyst compare [--corners typ,slow] [--temps -40,27,125] [--runs 10]`` answers the client's question in one table. It has a row for each receiver alone, a row for each receiver followed by out_core (pad to core), and a row for the kit's receiver, the four transistors of sg13g2_LevelDown read from the kit's SPICE netlist under PDK_ROOT when the command runs. The receivers and out_core are simulated on the netlists that ``signoff extract`` writes (build/extracted/). The kit row leaves out the kit's secondary protection, because ngspice stalls on the first input edge with its dantenna and dpantenna diodes in the circuit, and that reason is printed beside the row. Its DC threshold does not depend on the protection, whose series resistor carries only diode leakage. The output of a receiver alone is referred to iovdd, and the outputs of the pad-to-core rows and of the kit row to vdd. Each point is one row at one corner and temperature, and its figures are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Definition
   * - vhl, vlh, dvh, vho
     - bidirectional DC sweep of A in 1 mV steps, as in the spec benches
   * - area_um2, wl_um2
     - bounding box of the cell's own devices with their wells and taps, template bands excluded, and the sum of W times L
   * - power_uw
     - average power from iovdd and vdd over two periods of a 10 MHz square input with 1 ns edges, 100 fF load
   * - t_rise_ns, t_fall_ns
     - 50 % of A to 50 % of the output, to the rising and to the falling output edge, in the same run
   * - i_peak_ua
     - largest crowbar current of a slow input: the largest current drawn from iovdd and vdd together in the DC sweeps, which a 100 us ramp follows. A transient ramp adds the charging of inner nets at the output's snap, whose height depends on ngspice's time step, so the transient is kept as the second measurement only
   * - max_rate_mhz
     - highest frequency of a full-swing square input with 1 ns edges at which every output half-period reaches within 10 % of each rail and the duty stays within 40 to 60 %, by a log bisection of a fixed number of runs between 1 and 500 MHz (rate_fail_mhz is the lowest that failed)
   * - fom_area, fom_wl
     - 10000 ΔV_H / (area power (t_rise + t_fall)) in V, um², uW and ns, equation (51) of the paper "Accurate Analysis and Design of Integrated Single Input Schmitt Trigger Circuits", with each area
   * - hand_*
     - thresholds of (23) and (25) for st_conventional, (28) and (30) for st_steyaert and (44) and (48) for st_alsarawi at the fitted KP and V_th0 of the corner and temperature, and their errors against the extracted ones
   * - kit_*_ratio
     - power, t_rise + t_fall and max_rate of a pad-to-core row over those of the kit row, both of which drive their load at 1.2 V

2. Outputs
==========

The command writes build/compare/compare.csv, the same table in reStructuredText (compare.rst), run.json with the command and the commit, and three plots: the thresholds against temperature with the LVCMOS input levels, the figure of merit of each receiver, and the ratios of the pad-to-core rows against the kit. It prints a line for each row, corner and step, shares the job count between runs, one folder and one ngspice thread each, and exits non-zero when a point fails. A failed point keeps its reason in the error column.

3. Datasheets
=============

``lumen-hyst datasheet CELL`` writes doc/datasheets/CELL.rst from build/compare/compare.csv and the last ``signoff run`` of its configuration (its report.json and the figures of each bench run beside it), and draws the cell's thresholds against temperature beside it. A ring cell has no row in the compare table, so its datasheet is written from the sign-off run alone: its ports and outline from its LEF, its bench figures from spec/values.csv of the run with the limits and reasons of signoff/receivers.toml, and its hand values from the netlist or layout in build/. The datasheets are generated files and are committed with their generator. ``make compare`` runs the full table outside CI, and ``make datasheets`` writes every datasheet from it and from the last sign-off run.

``lumen-hyst datasheet check CSV --signoff DIR`` compares every datasheet with a CI run. The typ and 27 C figures of the receivers and out_core are compared with the compare table, and every figure of a ring cell's bench with the sign-off run in DIR, at both corners and all three temperatures. A ring cell's figure may differ by 2 %, a resistance also by 1 mOhm and a leakage also by 1 pA, the current tolerance of ngspice, because the leakage is round-off. ``.ci/run`` runs ``make compare-ci``, which runs compare at typ and 27 C with six bisection runs into build/compare/ci/, and after the sign-off step ``make datasheet-check``, which checks every datasheet against that table and build/signoff. The ranking of the receivers from the full table is in doc/study.rst.

4. Second sources
=================

Each kind of compare figure that signoff does not simulate again is compared once with a second source in tests/test_compare_agreement.py and tests/test_area.py. They are listed in the next table, each at typ and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Second source
   * - kit row t_fall
     - the kit's Liberty of sg13g2_IOPadIn, pad to p2c cell_fall at 0.8 ns and 100 fF, within 10 %. The rising edge is left out, because the kit's threshold is passed before 50 % of the input, so it simulates near zero against a near-constant 0.14 ns in the Liberty
   * - t_rise, t_fall of st_conventional
     - its own Liberty at 0.8 ns and 100 fF, within 10 %, on a layout drawn and extracted by the test
   * - power of st_conventional with out_core
     - a hand sum of C V² f over its nets and the crowbar charge of both stages, within 35 %
   * - i_peak of st_conventional
     - the peak supply current of a 100 us transient ramp less the load's charging current, within 10 %
   * - max_rate of the kit row
     - its duty limit 0.1 / (t_fall - t_rise), inside the bisection's bracket within 5 %
   * - area of st_conventional
     - the box from its generator's floorplan values and device sizes, within 10 %
