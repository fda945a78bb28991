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
     - out_core has two thick-oxide inverters on vdd ahead of the thin driver, and the spec row out_core_thin_oxide_stress holds at both CI corners and three temperatures (section 4, R12). Its pulse drive runs at the first transition of out_core's Liberty, which ``lumen-hyst edges`` sets at the fastest extracted receiver edge into out_core. The report against the kit's 1.5 V maximum at ff and 1.32 V belongs to ``make corners``, which is not written yet.
   * - R2
     - The kit's IO cells tap the substrate from both iovss and vss. A cell that continues those bands extracts vss equal to iovss, and LVS fails against a schematic that keeps them apart.
     - high
     - iovss and vss are one substrate ground in every schematic that carries the bands. Only iovdd and vdd stay apart.
     - st_conventional draws both bands tied to their rails, and its schematic joins iovss and vss through ptap1 devices to sub!, as the kit's netlists do. The kit's LVS (``lumen-hyst build st_conventional``) and ``signoff run`` (check lvs) pass on it. The ring segment's schematic joins the pad's iovss to vss as the kit's gallery netlist (sg13g2_Gallery) does, and signoff's lvs of the segment matched 248 devices and 10 ports in the sign-off run of ``.ci/run`` on a clean clone at commit 8f44da1.
   * - R3
     - A planted cut of the Steyaert feedback contact that runs the whole build fails inside the build's own LVS, and a crash is no catch. With three or more fingers M5 has two drains, and one cut leaves it at half strength.
     - high
     - The fault's build redraws only the GDS, and M5 has at most two fingers. Whether signoff simulates a spec row on a layout that fails LVS is tried first.
     - layout/st_steyaert.py refuses M5 with more than two fingers (tests/test_sizes.py, ``test_feedback_nmos_with_two_drains_fails``). The fault st_steyaert_drain_cut removes the three contacts on M5's drain, and its build, ``lumen-hyst build --gds-only st_steyaert``, redraws only build/gds/st_steyaert.gds. The cut layout fails the kit's LVS (netlists do not match), yet signoff extracts it and simulates the row: in ``signoff run`` at commit 2bfece0, st_steyaert_hysteresis read about 0 V at all six points and the check faults passed, so no 'tool:' row was needed.
   * - R4
     - With vdd at 1.2 V in out_core's configuration, signoff drives A from 0 to 1.2 V, and the rise delay differs ninefold from a 3.0 V drive at ss and 125 C.
     - high
     - A's drive is declared with ``levels`` at vio, and the characteriser reads the same entry.
     - signoff/out_core.toml declares A's drive with ``levels`` at 0 and vio and iovdd as a ``bias`` on vio, and ``lumen-hyst characterise --config signoff/out_core.toml`` reads the same entries. Signoff's logic, liberty and arcs checks pass on out_core at both CI corners (commit 8ea5132), so no 'tool:' row was needed.
   * - R5
     - With A on the pad side, no wire can reach it past the rails (Metal3 to TopMetal1 from y = 7 to 178 um), and a receiver's Y cannot reach out_core's A.
     - high
     - A and Y are Metal2 pins at the top edge with a Metal3 stub, like padres and p2c.
     - st_conventional, st_steyaert, st_alsarawi and out_core draw A and Y with the same signal-pin helper of layout/draw.py, a Metal2 wire to y = 180 um with a Metal3 stub, and the committed LEF of each cell holds both pins on Metal2 and Metal3 at the top edge. The LEF writer refuses a signal pin that ends 5 nm short of the top edge (tests/test_lef.py, ``test_pin_short_of_the_top_edge_fails``). The check lef passed on all four cells in both configurations in the sign-off runs of ``make`` on a clean clone at commit 931fffa. The ring segment wires padres to the receiver's A, the receiver's Y to out_core's A and out_core's Y to a core pin on Metal2 and Metal3 above the rails, and signoff's drc and lvs of the segment passed in the sign-off run of ``.ci/run`` on a clean clone at commit 8f44da1.
   * - R6
     - Writers that write straight into the committed folders make ``[[rebuilt]]`` compare a file with itself, and leave the locked Liberty paths under build/lib empty.
     - high
     - Every writer writes under build/. ``make views`` copies the views for a deliberate commit, and ``[[rebuilt]]`` pairs each committed folder with its build/ twin.
     - The LEF writer writes build/lef and the characteriser writes build/lib/CONFIG/CORNER and build/verilog, for st_conventional, st_steyaert, st_alsarawi and out_core alike, and ``make views`` replaces the committed folders only once all three twins are complete (tests/test_views.py). In signoff/receivers.toml four ``[[rebuilt]]`` entries pair lef/, lib/receivers/typ, lib/receivers/slow and verilog/ with their build/ twins for the three receivers, and in signoff/out_core.toml four more pair out_core's LEF, lib/out_core/typ, lib/out_core/slow and its Verilog. CI characterises afresh before ``signoff run``. In the sign-off runs of ``make`` on a clean clone at commit 931fffa, the checks rebuilt, liberty and arcs passed in both configurations, for the three receivers and for out_core at both CI corners.
   * - R7
     - The full library overruns CI on a 2-core machine (126 to 134 core-min) before signoff's second DRC and LVS pass. A fixed 1 ps step made one Liberty point take 14 s.
     - high
     - CI draws and extracts only and leaves DRC and LVS to signoff. Liberty is at most 7 by 7 with adaptive steps. The budget is a sum of measured unit costs with a one-third margin.
     - .ci/run builds with ``--views-only``, so each layout is checked once, inside ``signoff run``. The characteriser uses ngspice's adaptive step (reltol 1e-4, trtol 1) on a grid of at most 7 by 7, and tests/test_characterise.py holds the grid to seven points an axis. The measured unit costs are kept in section 2 of the budget. The Liberty of one cell at one corner took 0.72 core-min for st_conventional, 0.60 for st_steyaert and 1.91 for st_alsarawi at commit b2a6329, and 0.99 for out_core at commit 8ea5132, against the 2 min target.
   * - R8
     - The sweep's alpha range asks for a 0.14 um PMOS, which pmosHV silently draws at 0.30 um, and an 0.18 um NMOS, which the models do not cover. The sweep ran no DRC.
     - medium
     - The reference device keeps every width at or above 0.30 um. Sizes are checked before drawing, an illegal point is an error row, and every legal point passes DRC and LVS.
     - The generators refuse a finger width outside 0.30 to 10 um or a length under the device minimum before drawing (tests/test_sizes.py, one case just past each limit). ``lumen-hyst sweep`` draws the smallest device of each point at the reference width (0.5 um by default, never under 0.30 um) and applies the generators' own size check before drawing. tests/test_sweep.py holds one legal and one illegal point, a single gate just under and just over 10 um, and a length just under the NMOS minimum, and shows with the drawing steps stubbed that an illegal point becomes an error row and is never drawn. ``.ci/run`` runs ``make sweep-ci``, whose four points hold one with a 17 um M2 as an error row, and ``lumen-hyst sweep check`` requires three drawn points and the error row. Every point of the full sweep (``taskset -c 0,1 make sweep`` at commit d63ad2a, doc/sweep.rst) is legal and passed the kit's DRC and LVS against its own CDL.
   * - R9
     - The kit's receiver and out_core drive a 1.2 V output that never crosses half of iovdd, so the extractor reports no crossing and ``compare`` fails on its first run.
     - medium
     - Each measured output has a stated reference supply, and crossings and margins refer to it.
     - The threshold extractor (lumen_hyst/thresholds.py) takes the output's reference supply as a column of its own, apart from the top of the input sweep. In tests/test_thresholds.py, ``test_core_output_refers_to_its_own_supply`` finds both thresholds of a 1.2 V output on a 0 to 3.3 V sweep, and ``test_core_output_against_the_input_rail_never_crosses`` shows that the same sweep referred to 3.3 V is refused with no crossing. ``lumen-hyst compare`` refers each receiver's output to iovdd and the outputs of the pad-to-core rows and of the kit row to vdd. tests/test_compare.py holds the same case on compare's own path (``test_thresholds_of_a_core_output_refer_to_the_core_supply``) and the rows' reference supplies. ``make compare-ci`` in ``.ci/run`` runs the kit row at typ and 27 C, and ``make compare`` ran it at both corners and three temperatures (doc/study.rst), each time with both thresholds found near 0.59 V at typ and 27 C.
   * - R10
     - The circuit area in the figure of merit included the template's guard bands, so every receiver had the same area.
     - medium
     - The generator keeps the template's bands apart from the circuit, and area excludes them. The sum of W times L is reported beside it.
     - The bands are drawn only in 2.5 um stubs at each side, apart from the circuit. lumen_hyst/area.py takes the box of the cell's device instances with the n-well and thick-oxide shapes that touch them. In tests/test_area.py, ``test_bands_stay_out_and_areas_follow_the_devices`` gives two cells with 160 um bands and devices of different area two different areas, each its hand value, ``test_drawn_circuit_lies_clear_of_the_bands`` keeps the box of every drawn cell more than 3.2 um from both sides, and ``test_drawn_area_matches_the_generator_floorplan`` finds st_conventional's box equal to the one worked out from its generator's floorplan values and device sizes (277.1 um²). compare reports the sum of W times L beside the area and a figure of merit with each.
   * - R11
     - Group 1 had to pass before ring_filler and ring_tap were drawn, but the ring segment that proves every junction contained them.
     - low
     - The ring segment grows with the groups. Group 1's holds the pad cell, the three group-1 receivers, out_core and a kit filler in both flips.
     - layout/ring_segment.py places three lanes of sg13g2_IOPadAnalog, receiver and out_core, one for each group-1 receiver. Since group 2 a ring tap closes each end, ring_filler_20 (mirrored) and ring_filler_10 stand between the lanes, and a ring cell stands between each pad and its receiver, so that each pad meets a ring cell on both sides. The kinds of junction that the segment does not hold are in the junction rows (R27). ``.ci/run`` runs signoff/ring_segment.toml whole after the two library configurations, with drc and lvs of both cells.

2. Cases from a second review
=============================

A second reading of the plan raised four cases, each checked with the shortest simulation that shows it. The runs are ``benches/review/run_case1.sh``, ``run_case2.sh`` and ``run_case3.sh`` at commit 39c20d7, on the kit's models. ``run_case2.sh`` and ``run_case3.sh`` take st_conventional from build/cdl (``make netlist``), and ``run_case2.sh`` also runs the netlist of ``signoff extract`` where build/extracted holds it. The cases and their state are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Finding
     - State
   * - C1
     - A Dokic N-type has feedback on its NMOS side only, so Y rises smoothly until the feedback device turns on. A 1.2 V stage behind it, switching near 0.55 V, flips first, and a few millivolts of noise on A flip it back.
     - Holds. With a Dokic N-type sized for 0.515 V of hysteresis (tt, 27 C), the 1.2 V stage flips at A = 1.3117 V, when the feedback device has 0.432 V of gate-source voltage against a 0.605 V threshold, 7.0 mV of A before the jump. Raising A by 50 mV after the flip flips it back. With an inverter on iovdd between Y and the 1.2 V stage, the output holds.
     - out_core's first stage is a thick-oxide inverter on iovdd that switches at 1.65 V (tt, 27 C, the stage alone). benches/ring_segment.sp drives each lane of the extracted ring segment through its pad, reverses the pad by 50 mV 100 ns after the core pin crosses half of vcore and holds it for 10 us, on both edges. In the sign-off run of ``.ci/run`` at commit 8f44da1 the largest kick of any drawn lane was 1.2e-4 of vcore, at all three corners and three temperatures (section 5, R16). The same bench script on the circuit of this case (tests/cases/reversal_c1.sp, ``pytest -s tests/test_reversal_c1.py`` at commit 8f44da1, tt, 27 C) reads a kick of 0.97 of vcore on the falling pad edge for the plain 1.2 V stage, against the 0.1 limit, and 1.1e-4 with the inverter on iovdd between Y and the 1.2 V stage.
   * - C2
     - The input levels are judged only at 3.3 V tt and 3.0 V ss, while V_HL rises with the supply. ``make corners`` runs 3.6 V only with ff, which lowers V_HL, and states no limit.
     - Holds for the plan. st_conventional meets the limits at all five process corners at 3.0 and 3.6 V from -40 to 150 C, on the schematic and on the extracted netlist alike. Its worst V_HL is 1.861 V (sf, 3.6 V, 150 C), its worst V_LH 0.967 V (fs, 3.0 V, -40 C) and its least hysteresis 0.479 V (ff, 3.0 V, -40 C).
     - ``make corners`` is not written yet. Its pending row states that it runs all five corners at 3.0 and 3.6 V against the locked limits and that a miss blocks release.
   * - C3
     - A 10 uA load drawn from Y in both states pulls a low output below ground, so the pull-down resistance adds to the swing instead of taking from it.
     - Holds. At ss, 3.0 V, 125 C st_conventional's swing is 0.9966 with the one-way load and 0.9892 with a load that opposes each state. A pull-down of 4.7 kohm (M1 and M2 narrowed to 1 um) reads 1.008 one way and 0.977 opposing, a pass that should be a miss.
     - Covered for st_conventional, st_steyaert, st_alsarawi and out_core. benches/receiver.inc, which the spec benches of the three receivers include, draws 10 uA out of Y when Y is high and drives 10 uA into Y when Y is low, with the direction chosen from the level of Y with A low, so the load opposes each state of the inverting and the non-inverting cells. benches/out_core.sp loads out_core's Y in the same way. The post script refuses a swing above 1.0 as an error of the bench for every cell (tests/test_benches.py, ``test_swing_just_above_one_fails`` and ``test_swing_with_an_output_below_ground_fails``). On st_conventional the swing agrees with a hand calculation from the on-resistance of single devices at 10 uA (tests/test_bench_agreement.py). The swing of each cell after extraction is listed in doc/benches.rst, sections 2 and 9, and in the datasheets.
   * - C4
     - lv_stress is taken at the fastest transition of out_core's Liberty, whose index starts at the fastest edge the stress row allows, so the limit sets its own stimulus, and a receiver with a faster output edge is not covered.
     - Not simulated, because out_core is not drawn.
     - Covered at the CI corners. ``lumen-hyst edges`` measures every drawn receiver's extracted output edge into an extracted out_core at both CI corners and three temperatures, the first transition of out_core's Liberty is the fastest of them rounded down (88.4 ps at commit 8ea5132), and the stress bench pulses A at that transition (tests/test_edges.py holds the first index to the table). The other process corners of ``make corners`` are not run.

3. Al-Sarawi over the process corners (R13)
===========================================

The plan's review found (R13) that with α2 = 1.41 and α3 = 2, the values of the paper "Accurate Analysis and Design of Integrated Single Input Schmitt Trigger Circuits" (Section 3.4), no α1 keeps V_HL at or below 2.0 V at sf, 3.6 V and -40 C while keeping V_LH at or above 0.8 V at fs, 3.0 V and 150 C. Its runs are not in this repository. st_alsarawi was therefore sized with α2, α3 and the lengths free, against the worst V_HL and V_LH over all five process corners at 3.0 and 3.6 V from -40 to 150 C, with the swing at ss, 3.0 V and 150 C held at 0.983 or more. That sizing search was not kept.

``benches/review/run_case11.sh`` at commit bd3a671 repeats the search on a coarse grid with every body on its rail, M1 = M3 and M2 = M4. The grid holds widths of 1, 2.5, 5, 10 and 20 um for M1 and M2, 4, 16, 64 and 142 um for M5 and for M6, and lengths of 0.45 and 2 um for M1 to M4 and of 0.45 and 5 um for M5 and M6. Its 1600 sizings are screened in 5 mV steps at the corners that set each level (V_HL at ss and sf, 3.6 V, V_LH at fs and ff, 3.0 V, both at -40 C) and for the swing at ss, 3.0 V and 150 C, and the best five run again at every corner in 1 mV steps. The run took 19.7 core-min. The swing rules out 1181 of the sizings, and 5 have no crossing. Two sizings meet both levels at every corner, both with M1 to M4 at 2.5/0.45 um and M6 at 142/0.45 um, and M5 at 64 or 142 um. Their worst V_LH is 0.808 V, 8 mV inside the 0.8 V level, and their worst V_HL 1.982 and 1.955 V. Their least hysteresis is 0.589 and 0.548 V, and their swing at ss, 3.0 V and 150 C is 0.985. The earlier search, over the same ranges, had reported no sizing that met both levels with every body on its rail, and this run does not reproduce that. Among the best five, widening M5 from 64 to 142 um lowers the worst V_HL by 26 to 27 mV, and widening M6 in the same way raises the worst V_LH by 15 to 16 mV.

st_alsarawi places M2 and M4 in an n-well of their own, tied to vp, so that their threshold no longer rises with the drop across M6. With the drawn sizes and M2 and M4 on iovdd, ``run_case11.sh`` gives a worst V_LH of 0.772 V and a worst V_HL of 1.938 V. With the well the worst V_LH is 0.836 V and the worst V_HL 1.940 V (table below), so the well raises V_LH by 64 mV and leaves V_HL, which is set with vp at the rail, within 2 mV. The drawn sizes are M1 = M3 = 5/0.45 um, M2 = M4 = 2.5/0.45 um, M5 = M6 = 64/0.45 um in eight fingers. With KP_p/KP_n = 0.395 for sg13_hv devices at L = 0.45 um, tt and 27 C (``benches/review/run_case6.sh``), these give α1 = 0.444, α2 = 3.58 and α3 = 5.06. V_HO lies at 1.35 V at tt, 3.3 V and 27 C, below half of iovdd, because V_HL at 3.6 V is the binding edge.

The corner run is ``benches/review/run_case2.sh st_alsarawi``, which runs every process corner at 3.0 and 3.6 V and at -40, 27, 125 and 150 C, on the schematic and on the netlist of ``signoff extract``. At commit b2a6329 both netlists gave the same figures to 0.1 mV. The worst of each supply and process corner is listed in the next table. Every worst V_HL and V_LH lies at -40 C and every least hysteresis at 150 C.

.. list-table::
   :header-rows: 1
   :widths: 12 12 19 19 19

   * - Corner
     - iovdd
     - Highest V_HL (V)
     - Lowest V_LH (V)
     - Least ΔV_H (V)
   * - tt
     - 3.0 V
     - 1.676
     - 0.881
     - 0.655
   * - tt
     - 3.6 V
     - 1.856
     - 1.013
     - 0.696
   * - ss
     - 3.0 V
     - 1.753
     - 0.905
     - 0.711
   * - ss
     - 3.6 V
     - 1.940
     - 1.037
     - 0.759
   * - ff
     - 3.0 V
     - 1.596
     - 0.858
     - 0.594
   * - ff
     - 3.6 V
     - 1.772
     - 0.990
     - 0.630
   * - sf
     - 3.0 V
     - 1.742
     - 0.927
     - 0.675
   * - sf
     - 3.6 V
     - 1.929
     - 1.063
     - 0.719
   * - fs
     - 3.0 V
     - 1.609
     - 0.836
     - 0.633
   * - fs
     - 3.6 V
     - 1.783
     - 1.014
     - 0.672

The worst V_HL is 1.940 V at ss, 3.6 V and -40 C, 60 mV inside the 2.0 V level, and the worst V_LH is 0.836 V at fs, 3.0 V and -40 C, 36 mV inside the 0.8 V level. The two points named in the plan are not the worst ones for this sizing: V_HL at sf, 3.6 V and -40 C is 1.929 V, and V_LH at fs, 3.0 V and 150 C is 0.875 V. ``benches/review/run_case10.sh`` at commit bd3a671 gives a swing of 0.9864 at ss, 3.0 V and 150 C, with 100 fF and 10 uA opposing each state as in the spec bench, on the schematic and on the extracted netlist alike. The swing over all corners is left to ``make corners``, which is not written yet.

The inner node vn rests on the subthreshold current of M5 while Y is high, so a threshold might depend on how long A dwells at a rail. ``benches/review/run_case8.sh`` holds A at each rail for 1 us to 10 ms before each 100 us edge, at tt and 3.3 V, at -40, 27 and 125 C, on the schematic and the extracted netlist. At commit b2a6329 no threshold moved by more than 4 mV with the dwell, which is the scatter of the transient itself, and the ramp gap of the spec bench stays at 3.6 mV or less. M3 ties vcn to vn while Y is high, so at the switching point vn is set by the current of M1 through M5 in strong inversion, not by its resting level.

4. Findings on the out_core and Al-Sarawi changes
=================================================

A later review of the changed plan raised R12 to R15. The next table keeps them with their present state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The stress bench drove A from 0 to vio only. The first vdd inverter of out_core has a fast falling output, which kicks the thin gate below ground when A falls, so the falling edge stresses the thin PMOS more than the rising edge stresses the thin NMOS.
     - high
     - Both stress drives are full pulses, up and down, and lv_stress is the larger of both edges. The thin-gate node is sized for out_core's own rebuilt edge in both directions at tt and -40 C.
     - The spec row out_core_thin_oxide_stress, whose bench takes the peak of each edge of both drives (a pulse at the fastest Liberty transition and st_conventional's output). ``signoff run signoff/out_core.toml`` at commit 8ea5132 met it at both CI corners and three temperatures, with 1.260 V at most (typ, -40 C, A falling). tests/test_stress.py shows that a rising-only reading misses a larger falling peak, and tests/test_out_core_agreement.py compares each edge's stress with ngspice's own measure.
   * - R13
     - Al-Sarawi at the paper's α2 and α3 cannot hold both input levels over the process corners.
     - high
     - st_alsarawi is sized against both extremes with α2, α3 and lengths free, and a miss would be listed.
     - Section 3. The window is closed with M2 and M4 in an n-well on vp. ``benches/review/run_case2.sh st_alsarawi`` gives a worst V_HL of 1.940 V and a worst V_LH of 0.836 V over all five corners at 3.0 and 3.6 V. The paper's α2 and α3 serve the sweep only. At the typical corner and 27 C the sweep holds both levels only for α1 from about 0.25 to 0.57 (doc/sweep.rst, commit d63ad2a), and it was not run at the other corners. ``make corners`` itself is not written yet.
   * - R14
     - The reversal bench and the fastest-edge runs had no budget row.
     - low
     - Both are budgeted, the budget holds on measured costs, and the reversal transient is kept short.
     - doc/budget.rst holds the measured cost of the fastest-edge runs (``lumen-hyst edges``, 1.1 s a run) and of the reversal bench, which runs every lane of the segment in one deck (5.0 to 8.6 s of CPU a lane and corner point, against the 6.5 s target).
   * - R15
     - max_rate used edges of 10 % of the period and a 45 to 55 % duty window, so the kit's receiver had no max_rate at all.
     - medium
     - max_rate uses 1 ns edges, a 40 to 60 % duty window and the 10 % rail margin.
     - lumen_hyst/rate.py judges each run with 1 ns edges, the 40 to 60 % duty window and the 10 % rail margin, and bisects in log frequency with a fixed count of runs. tests/test_rate.py holds a duty just outside 40 % and 60 %, a half-period that misses a rail by just over 10 %, unequal rise and fall delays in both orders, outputs that never toggle or toggle at half the input rate, a missing raw file and a garbled line, and a bisection whose first six runs are those of a ten-run search. In ``make compare-ci`` the kit row has a finite max_rate (116.5 to 128.4 MHz at typ and 27 C), and ``test_kit_rate_agrees_with_its_duty_limit`` in tests/test_compare_agreement.py finds its duty limit, 0.1 / (t_fall - t_rise) = 122.4 MHz, inside that bracket.

5. Findings on the ring segment, corners, compare and output-stage changes
==========================================================================

A third review, of the ring segment's lanes, the locked segment corners, compare, ``make corners`` and the job count, raised R16 to R20, and R31 came later. The next table keeps them with their present state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The reversal bench drove each lane through the kit's own netlist of sg13g2_IOPadAnalog, whose dantenna and dpantenna diodes stop ngspice on a slow pad ramp, so every reversal row would fail.
     - high
     - The bench runs on the segment as signoff extracts it, pads included. Only if that stops ngspice does a second cell, ring_lanes, carry the lanes without their pads.
     - ``signoff run signoff/ring_segment.toml`` in ``.ci/run`` on a clean clone at commit 8f44da1 ran benches/ring_segment.sp on the extracted segment, with the clamps, diodes and rppd of all three pads, at typ, slow and fast and at -40, 27 and 125 C, and no run stopped. ring_lanes is therefore not drawn. The rows of st_conventional, st_steyaert and st_alsarawi held, and the four lanes not drawn yet stand in signoff/pending.
   * - R17
     - Compare, datasheets, a small sweep, a corners subset and a third reversal corner went into CI with no budget row.
     - high
     - CI runs compare at one point per row, and every addition to CI gets a budget row.
     - The third reversal corner, the sweep of ``.ci/run`` (2.1 core-min) and ``make compare-ci`` (seven rows at typ and 27 C with six rate runs each, 2.5 core-min on two cores) are measured in doc/budget.rst. ``make compare`` runs the full table outside CI (15.7 core-min on four cores at commit c49db85), and the projection with the margin was 69 core-min, 35 min on two cores. With the ring cells and their junction rows (R27) it is 111 core-min, 56 min on two cores, which leaves almost no room under the 60 minute limit. ``make corners`` is not built yet and keeps its target cost there.
   * - R18
     - The kit row's delay check against the kit's Liberty could not catch a factor of 2 on the rising edge, nor swapped edges on the sum.
     - medium
     - The falling edge alone is compared, with the reason for leaving out the rising edge and the secondary protection stated.
     - ``test_kit_falling_delay_agrees_with_the_kit_liberty`` in tests/test_compare_agreement.py runs compare's own deck and measurement on the kit row at typ and 27 C and finds 0.820 ns against 0.842 ns in the kit's Liberty (pad to p2c cell_fall at 0.8 ns and 100 fF), within 10 %, and asserts that the rising delay would not pass in its place. ``test_kit_rising_delay_left_out_is_near_zero_against_a_constant`` holds the reason for leaving out the rising edge: the Liberty's cell_rise is 0.139 ns within 1 % along the transition axis, and the simulated rise is 3 ps. The reasons for leaving out the rising edge and the secondary protection are written beside both tests.
   * - R19
     - ``make corners`` through the locked limits judged 150 C nowhere and failed the stress row at 1.32 V by construction.
     - medium
     - Configurations of their own names state the specification's limits at 150 C too, with a test holding them equal to the locked ones.
     - Not covered yet. ``make corners`` stands in signoff/pending.
   * - R20
     - The kit's CDL writes the pad's rppd resistors as ideal R elements, which signoff's lvs refuses, and the kit's KLayout LVS misses the secondary protection's rppd, so pad and padres come out as one net.
     - high
     - The segment's schematic takes the pad from the kit's SPICE netlist, and the kit's KLayout LVS is not used for the segment, with the reason stated.
     - ``lumen-hyst netlist`` appends sg13g2_IOPadAnalog and every subcircuit below it from the kit's SPICE netlist to build/cdl/ring_segment.cdl (tests/test_kit_subckt.py), and signoff's lvs matched 248 devices and 10 ports, every device of the three pads included, at commit 8f44da1. ``benches/review/run_case12.sh`` at commit e457f85 runs the kit's KLayout LVS on the same layout and schematic. The netlists do not match, the extracted pad holds two rppd against the three of the schematic, and its pins read pad|padres. ``lumen-hyst build ring_segment`` therefore reports its LVS step as not run, with the reason.
   * - R31
     - With vdd up and iovdd not, out_core's first inverter is unsupplied, so every core pin is high whatever its pad.
     - medium
     - Circuit unchanged; section 1 of the out_core datasheet and of lumen-hyst ring segment says so.
     - No bench.

6. Findings on the ring cells
=============================

Drawing ring_filler and ring_tap and adding them to the segment raised R25 to R30. R21 to R24 belong to the routed ring and are kept with it. The next table keeps them with their present state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - Magic's netlist of a cell with no MOS holds no wire resistance, even with ``parasitics = "rc"``, so a bench on signoff's netlist of ring_tap would read every tie resistance as zero.
     - high
     - ring_tap's bench is a command that extracts the resistance from the layout with KLayout's resistance extractor and the sheet and cut resistances of the kit's ITF file, and simulates each net's network with the kit's Rparasitic resistor, whose temperature coefficient it carries. The command reads signoff's netlist too, and refuses one that does not define ring_tap with its four ports.
     - lumen_hyst/ties.py, and tests/test_ties.py on a synthetic layout drawn in the test, whose stacked ties and Metal1 run match worked values within 1e-6 and 0.05 %. The same tests compare the drawn ring_tap with a hand count of its contacts, vias and metal at 27 C within 30 %, which a result doubled or halved fails. The ring_tap rows in signoff/receivers.toml hold at both CI corners and three temperatures, and the fault ring_tap_iovss_one_via raises r_iovss from 0.14 to 4.3 Ohm and fails its row.
   * - R26
     - The kit's thick-oxide cards carry no gate tunnelling and the extracted netlist holds no n-well diode, so the fillers' leakage reads as round-off of either sign. The current that dominates a real filler at rest, that of the reverse-biased n-well junction from iovdd to iovss, is not simulated.
     - medium
     - The leakage rows stay, because they catch a capacitor that conducts across the rails, and the bench lists i_leak as printed. The kit has no model of the n-well to substrate diode, so the well junction is not added.
     - Partly. tests/test_decap.py finds i_leak under 1 pA on the extracted netlists. The well junction's leakage is not covered.
   * - R27
     - A ring cell has two edges and two flips, and the segment can set only two of its kinds beside each pad, receiver or out_core. Most junctions of a ring cell with a receiver, out_core or a pad would never be drawn.
     - high
     - lumen_hyst/junctions.py lists every kind of junction (each edge of each ring cell against each edge of each ring cell, receiver, out_core and sg13g2_IOPadAnalog) and writes a row for each neighbour and one of the ring cells among themselves (schem/ring_junctions_*.sch), which together hold every kind the segment does not. layout/ring_junctions.py places them, and signoff/ring_segment.toml signs them off with the segment.
     - tests/test_junctions.py finds all 81 kinds held by the segment and the rows together, and each committed row schematic equal to a fresh one. The fault ring_junctions_filler_mirrored mirrors one filler between two pads and fails that test. signoff's drc and lvs of every row in ``.ci/run``. Not covered here: the kit's other pad cells (supply, input and output pads, corner), which differ from sg13g2_IOPadAnalog within 3 um of their edges, and the kit's six IO fillers, which would double the rows and are left to the routed ring (R23).
   * - R28
     - A ring cell's n-well, drawn across the interior to the band wells, joins the lower piece of the iovdd band, which the kit leaves floating, so that piece forms a tap that reaches iovdd only through the well. The kit's LVS extracted it as an ntap1 on a floating net and failed.
     - medium
     - The ring cells join the Metal1 of the band's pieces in both stubs, and their schematics list the band ties that the kit's LVS then extracts.
     - The kit's DRC and LVS in ``make cells`` and signoff's drc and lvs of all three ring cells. tests/test_ring_cells.py holds the band's Metal1 as one piece in both stubs.
   * - R29
     - The decoupling capacitors tie a thick-oxide gate straight to a rail, so an ESD event between iovdd and iovss puts the clamp voltage across that oxide with no series resistance.
     - medium
     - Not taken in this release. The usual remedy is a tie cell or a series resistor in the gate path, sized against the kit's power clamp.
     - Not covered. Voltages across devices and ESD paths are not checked at this level.
   * - R30
     - Seven schematics netlisted side by side made two xschem runs pick the same scratch folder under /tmp, and the second stopped ("create_tmpdir(): failed"), which failed the build.
     - medium
     - lumen_hyst/netlist.py runs xschem one netlist at a time. Netlisting takes under a second a cell.
     - The build of ``.ci/run``, which netlists every cell side by side. No test reproduces the race.

