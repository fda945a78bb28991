==================
lumen-hyst benches
==================

1. Spec benches of the receivers
================================

Each receiver has one spec bench, benches/CELL.sp, a plain ngspice deck that ``signoff run`` simulates on the netlist of ``signoff extract`` at both CI corners and at -40, 27 and 125 C. The deck holds the cell's instance and includes benches/receiver.inc, which is the same for every receiver and takes its supplies, load, operating points and DC sweeps from benches/receiver_dc.inc. It supplies iovdd from the corner's vdd and vdd from vcore, loads Y with 100 fF and writes its sweeps and operating points into its run folder. The direction of the 10 uA load is chosen from the output's level with A low, so that the load opposes each state of an inverting and of a non-inverting cell. The post script, ``python3 -m lumen_hyst.benches CELL``, computes the figures in the next table from those files and checks them against the sense of the cell.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Measurement
   * - vhl, vlh, dvh, vho
     - DC sweep of A in 1 mV steps from 0 to vdd and back
   * - dvh_ramp, ramp_gap
     - triangle on A, 100 us each edge, against the DC sweep
   * - swing
     - (VOH - VOL)/vdd with A at each rail and 10 uA opposing each state
   * - iq
     - the larger supply current with A at either rail, without the 10 uA load

The thresholds come from lumen_hyst/thresholds.py, which names them by the direction of the input, so V_HL is taken on the rising input for inverting and non-inverting cells alike. Each crossing is referred to half of the output's reference supply, which is passed to the extractor apart from the top of the input sweep. A sweep that misses a rail by more than 0.1 mV, an output that crosses twice or never, and a line that does not parse are errors. A swing above 1.0 means that the load does not oppose the output and is an error of the bench.

The quiescent current at 27 C and below is a few pA, close to what ngspice resolves. A 1 mOhm resistor to an inner node moves it: an early schematic netlist that tied the body nets to their rails that way read 2.69 pA instead of 2.12 pA with A high (tt, 27 C). The extracted netlists tie only iovss to vss, two ports that the bench holds at 0 V, and st_conventional's current did not move when that tie was changed from 1 mOhm to 1 kOhm. The figure is reported for comparison and gates nothing.

2. Figures of the receivers
===========================

The figures of the receivers after extraction are listed in the next table. The rows of st_conventional and st_steyaert come from ``.ci/run`` on a clean clone at commit 2bfece0, and those of st_alsarawi from ``signoff run signoff/receivers.toml`` at commit b2a6329, as the post script printed them in build/signoff/receivers/spec. Every row with a limit of the specification is met with margin. The least input margin of each cell is V_LH at the slow corner and -40 C: 0.199 V above the 0.8 V input-low level for st_conventional, 0.178 V for st_steyaert and 0.105 V for st_alsarawi.

.. list-table::
   :header-rows: 1
   :widths: 16 12 7 8 8 8 8 10 8 8

   * - Cell
     - Corner
     - Temp (C)
     - V_HL (V)
     - V_LH (V)
     - ΔV_H (V)
     - V_HO (V)
     - Ramp gap (mV)
     - Swing
     - iq
   * - st_conventional
     - typ, 3.3 V
     - -40
     - 1.612
     - 1.089
     - 0.524
     - 1.350
     - 0.6
     - 0.9948
     - 0.07 pA
   * - st_conventional
     - typ, 3.3 V
     - 27
     - 1.644
     - 1.113
     - 0.532
     - 1.378
     - 2.3
     - 0.9938
     - 1.2 pA
   * - st_conventional
     - typ, 3.3 V
     - 125
     - 1.683
     - 1.149
     - 0.535
     - 1.416
     - 0.5
     - 0.9923
     - 518 pA
   * - st_conventional
     - slow, 3.0 V
     - -40
     - 1.519
     - 0.999
     - 0.521
     - 1.259
     - 1.1
     - 0.9926
     - 0.01 pA
   * - st_conventional
     - slow, 3.0 V
     - 27
     - 1.543
     - 1.016
     - 0.528
     - 1.279
     - 2.2
     - 0.9913
     - 0.18 pA
   * - st_conventional
     - slow, 3.0 V
     - 125
     - 1.571
     - 1.047
     - 0.525
     - 1.309
     - 2.5
     - 0.9892
     - 290 pA
   * - st_steyaert
     - typ, 3.3 V
     - -40
     - 1.568
     - 1.121
     - 0.448
     - 1.344
     - 0.7
     - 0.9965
     - 0.08 pA
   * - st_steyaert
     - typ, 3.3 V
     - 27
     - 1.596
     - 1.137
     - 0.460
     - 1.366
     - 1.1
     - 0.9958
     - 1.4 pA
   * - st_steyaert
     - typ, 3.3 V
     - 125
     - 1.640
     - 1.176
     - 0.465
     - 1.408
     - 0.04
     - 0.9946
     - 451 pA
   * - st_steyaert
     - slow, 3.0 V
     - -40
     - 1.417
     - 0.978
     - 0.440
     - 1.197
     - 0.9
     - 0.9952
     - 0.01 pA
   * - st_steyaert
     - slow, 3.0 V
     - 27
     - 1.448
     - 0.995
     - 0.454
     - 1.221
     - 0.6
     - 0.9943
     - 0.19 pA
   * - st_steyaert
     - slow, 3.0 V
     - 125
     - 1.495
     - 1.038
     - 0.458
     - 1.266
     - 0.5
     - 0.9927
     - 163 pA
   * - st_alsarawi
     - typ, 3.3 V
     - -40
     - 1.769
     - 0.947
     - 0.823
     - 1.358
     - 0.3
     - 0.9937
     - 0.03 pA
   * - st_alsarawi
     - typ, 3.3 V
     - 27
     - 1.741
     - 0.962
     - 0.780
     - 1.351
     - 1.9
     - 0.9927
     - 0.8 pA
   * - st_alsarawi
     - typ, 3.3 V
     - 125
     - 1.689
     - 0.989
     - 0.701
     - 1.339
     - 3.6
     - 0.9911
     - 252 pA
   * - st_alsarawi
     - slow, 3.0 V
     - -40
     - 1.753
     - 0.905
     - 0.849
     - 1.329
     - 3.1
     - 0.9905
     - 0.01 pA
   * - st_alsarawi
     - slow, 3.0 V
     - 27
     - 1.723
     - 0.915
     - 0.809
     - 1.319
     - 3.3
     - 0.9892
     - 0.11 pA
   * - st_alsarawi
     - slow, 3.0 V
     - 125
     - 1.667
     - 0.934
     - 0.734
     - 1.300
     - 3.1
     - 0.9870
     - 76 pA

3. st_alsarawi and st_steyaert
==============================

st_alsarawi rests its input pair on the inner rails vn and vp, which the diode-connected M5 and M6 hold about a threshold away from the supplies. This gives it the largest hysteresis of the three and also the widest spread of its thresholds over process, supply and temperature, so its sizing is set by the input levels at the extremes of the process corners rather than by the hysteresis. Its design is described in doc/design_review.rst under R13.

st_steyaert is non-inverting, so its V_HL is the V_LH of the paper "Accurate Analysis and Design of Integrated Single Input Schmitt Trigger Circuits" (Section 2.2) and its V_LH the paper's V_HL. Its first inverter (M1 2.5 um, M2 8 um) sets V_HL, and the feedback NMOS M5 (1.2 um) pulls the inner node v1 down while Y is high and so lowers V_LH. ``benches/review/run_case2.sh st_steyaert`` at commit 2bfece0 runs all five process corners at 3.0 and 3.6 V from -40 to 150 C on the schematic and on the extracted netlist. Both give a worst V_HL of 1.859 V (sf, 3.6 V, 150 C), a worst V_LH of 0.905 V (fs, 3.0 V, -40 C) and a least hysteresis of 0.402 V (sf, 3.0 V, -40 C).

4. Hysteresis floors
====================

The project adds its own hysteresis floor to each receiver, above the specification's 0.25 V, so that a weakened feedback path cannot pass. For st_conventional the floor is 0.45 V. ``benches/review/run_case4.sh`` at commit c4e065a, on the schematic at tt, 3.3 V and 27 C, gives 0.532 V for the cell as drawn, 0.312 V without the feedback NMOS M3, 0.415 V with M3 at half width, 0.186 V without the feedback PMOS M6 and 0.393 V with M6 at half width. Over all five process corners at 3.0 and 3.6 V the drawn cell keeps at least 0.479 V (doc/design_review.rst, case C2). For st_steyaert the floor is 0.37 V. ``benches/review/run_case5.sh`` at commit 2bfece0, on the schematic at tt, 3.3 V and 27 C, gives 0.460 V as drawn, 0.338 V with M5 at three quarters of its width, 0.220 V at half width and none without M5, against the least of 0.402 V over the process corners above. For st_alsarawi the floor is 0.55 V. ``benches/review/run_case7.sh`` at commit b2a6329, on the schematic at tt and 3.3 V, gives 0.780 V as drawn at 27 C and 0.701 V at 125 C. With vp shorted to iovdd it gives 0.594 and 0.532 V, and with vn shorted to iovss 0.157 and 0.137 V. Without M3 or M4 the cell has no hysteresis at all. Weakening or strengthening M5 or M6 fourfold moves the hysteresis by less than 0.1 V, so no such fault is caught by a floor. Over all process corners the drawn cell keeps at least 0.594 V (doc/design_review.rst, R13).

5. Agreement of the receiver benches
====================================

The figures that signoff takes from the post script are checked against a second measurement in tests/test_bench_agreement.py, on the schematic at ss, 3.0 V and 125 C. At commit c4e065a the DC thresholds lay within 1.0 mV of those that ngspice's own measure finds on the 100 us ramp, the swing shortfall from 1.0 within 0.2 % of a hand calculation from the on-resistance of single devices at 10 uA, and the quiescent current with A low within 0.4 % of the summed off currents of M1 and M6. The test allows 5 mV and 5 %, well inside a swapped edge (0.52 V) or a factor of 2.

6. Stated benches of the ring cells
===================================

The ring cells have no logic, so each carries a stated bench in place of signoff's logic and arcs runs, with rows whose limits the project states in signoff/receivers.toml together with their reasons. benches/ring_filler_10.sp and benches/ring_filler_20.sp include benches/ring_filler.inc, which holds iovdd at the corner's supply and vdd at vcore. It prints c_decap, the capacitance from iovdd to iovss at 1 MHz from an AC analysis, and i_leak, the current drawn from iovdd at 3.6 V, the top of the 3.3 V range, whatever the corner. ring_tap's bench is the command ``python3 -m lumen_hyst.ties ring_tap``. Magic's netlist of a cell with no transistor holds no wire resistance, so the command extracts the resistance network from the contacts, vias and metal between each rail on Metal3 and the tap diffusion of its net with KLayout's resistance extractor, using the sheet and cut resistances of the kit's ITF file. It then simulates each network in ngspice as the kit's Rparasitic resistors, which carry the kit's temperature coefficient, with 1 mA from the tie to the rail. The figure leaves out the substrate's own spreading resistance under the tie.

The figures of each ring cell at every corner and temperature, with its hand values, are in its datasheet (doc/datasheets/). The rows and their figures are listed in the next table, as the least or greatest value over both CI corners and -40, 27 and 125 C in the sign-off run of ``.ci/run`` on a clean clone at commit e669d56 (build/signoff/receivers/spec/values.csv).

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 38

   * - Row
     - Limit
     - Worst value
     - Where
     - Reason for the limit
   * - ring_filler_10_decoupling
     - at least 0.92 pF
     - 0.948 pF
     - slow, 125 C
     - one lost capacitor row of eight leaves 0.87 pF
   * - ring_filler_20_decoupling
     - at least 3.7 pF
     - 3.84 pF
     - slow, 125 C
     - one lost row leaves 3.52 pF
   * - ring_filler_10_leakage, ring_filler_20_leakage
     - at most 10 nA
     - round-off
     - every point
     - 100 fillers must draw less than 1 uA at rest
   * - ring_tap_iovdd_tie
     - at most 1.0 Ohm
     - 0.586 Ohm
     - 125 C
     - the 100 mA trigger current of the JEDEC Standard IC Latch-Up Test must lift a tie by less than 0.1 V
   * - ring_tap_iovss_tie
     - at most 1.0 Ohm
     - 0.191 Ohm
     - 125 C
     - as above
   * - ring_tap_vdd_tie
     - at most 1.0 Ohm
     - 0.189 Ohm
     - 125 C
     - as above
   * - ring_tap_vss_tie
     - at most 1.0 Ohm
     - 0.383 Ohm
     - 125 C
     - as above

The kit's thick-oxide cards carry no gate tunnelling, and the extracted netlist holds no n-well diode, so i_leak reads as round-off of either sign and the bench lists it as printed. The leakage rows catch a capacitor that conducts across the rails, not the well junction (doc/design_review.rst, R26). The resistor models have the same value at every process corner (res_rpara is 1.0 throughout the kit's cornerRES.lib), so the tie resistances differ only with temperature.

7. Hand calculations of the ring cells
======================================

Each figure is compared once with a hand calculation. tests/test_decap.py sums the oxide capacitance eps_ox W L over the capacitors of each schematic, with the oxide thickness read from the kit's model cards (7.43 nm for the NMOS and 6.95 nm for the PMOS), and compares it with the bench on the extracted netlist at tt and 27 C: 0.962 against 0.985 pF for ring_filler_10 and 4.157 against 4.002 pF for ring_filler_20. The test allows 6 %, which fails a lost row in either direction. tests/test_ties.py counts the contacts and vias of each net of the drawn ring_tap, and where the tie lies under no rail of its net it adds the metal run along the tie and on to the rail. At 27 C the hand values are 0.510, 0.104, 0.140 and 0.283 Ohm against the bench's 0.436, 0.142, 0.141 and 0.285 Ohm for iovdd, iovss, vdd and vss (``lumen-hyst ties ring_tap --hand`` and the sign-off run above, at commit e669d56). The test allows 30 %, which a result doubled or halved fails. The iovss tie reaches 60 um below its rail, and the hand value takes all its contacts as if they stood under the rail, so it lies 27 % low.

8. out_core
===========

out_core carries a receiver's 3.3 V output into the 1.2 V core. Its first stage is a thick-oxide inverter on iovdd that switches near half of iovdd (1.65 V at tt and 27 C on the schematic), where every receiver's output has already jumped. Two thick-oxide inverters on vdd follow, and only then the thin-oxide driver (sg13_lv_nmos 2/0.13 um, sg13_lv_pmos 4/0.13 um), whose gate node is tg. Y follows A. The core supply enters the cell on Metal4 from the template's vdd and vss rails.

The 3.3 V edge of the first stage drives the NMOS gate of the second with a full swing but its PMOS gate with only 1.2 V, so the second stage's output falls fast, and the gate-drain overlap of the third stage kicks tg below ground when A falls. The second and third stages are therefore small (0.3 um NMOS, 1 and 0.6 um PMOS), and the thin driver's own gate loads tg. ``benches/review/run_case9.sh`` at commit bd3a671 runs the chain alone on the schematic at tt, -40 C and a 60 ps input edge into 5 fF. With a 1 um NMOS and a 2 um PMOS in every stage, the thin driver included, the largest voltage across a thin device is 1.435 V and the delay is 0.58 ns rising and 0.40 ns falling. With the drawn sizes the stress is 1.255 V and the delay grows to 0.79 ns rising and 1.11 ns falling.

9. Spec bench of out_core
=========================

The spec bench, benches/out_core.sp, drives one copy of out_core with a full 0 to vio to 0 pulse at the fastest transition of its Liberty, and another from the output of an extracted st_conventional whose input ramps up and down in 100 ns. The post script takes the largest voltage between any two terminals of the thin NMOS and PMOS over each edge of each drive, and lv_stress is the largest of the four. Both copies of out_core drive 50 fF, the load of the specification's swing row, and the swing is taken with the 10 uA load opposing each state.

The stress of the receiver drive is named by the edge of the receiver's own input, so that with the inverting st_conventional its rising input makes out_core's A fall. lv_stress is met with 58 mV to spare at the typical corner, whose 1.2 V supply leaves the least room. The swing holds the specification's 0.98 at every point.

The figures after extraction are listed in the next table, from the sign-off run of ``make`` on a clean clone at commit 931fffa (build/signoff/out_core/spec).

.. list-table::
   :header-rows: 1
   :widths: 12 9 9 12 12 14 14 12

   * - Corner
     - Temp (C)
     - Swing
     - Pulse, A rising (V)
     - Pulse, A falling (V)
     - Receiver, input rising (V)
     - Receiver, input falling (V)
     - lv_stress (V)
   * - typ, 1.2 V
     - -40
     - 0.9936
     - 1.255
     - 1.262
     - 1.260
     - 1.253
     - 1.262
   * - typ, 1.2 V
     - 27
     - 0.9930
     - 1.254
     - 1.261
     - 1.257
     - 1.254
     - 1.261
   * - typ, 1.2 V
     - 125
     - 0.9921
     - 1.252
     - 1.259
     - 1.254
     - 1.251
     - 1.259
   * - slow, 1.08 V
     - -40
     - 0.9905
     - 1.130
     - 1.133
     - 1.131
     - 1.129
     - 1.133
   * - slow, 1.08 V
     - 27
     - 0.9898
     - 1.130
     - 1.132
     - 1.132
     - 1.130
     - 1.132
   * - slow, 1.08 V
     - 125
     - 0.9886
     - 1.130
     - 1.130
     - 1.129
     - 1.129
     - 1.130

Against the 5 fF run at commit 8ea5132, no stress figure moved by more than 2 mV (lv_stress at typ and -40 C rose from 1.260 to 1.262 V), and the swing did not move. That run parted the receiver drive at the receiver's output, whose overshoot left one edge of each pair at the supply, so only the larger receiver figure of each pair compares.

10. Fastest receiver edges
==========================

The fastest output edge of every drawn receiver, extracted and loaded by an extracted out_core, is found by ``lumen-hyst edges``. It drives each receiver from the fastest input of the receivers' Liberty (0.1 ns) at both CI corners and -40, 27 and 125 C, writes the table build/edges/edges.csv and the fastest edge, rounded down, to build/edges/fastest.inc. The characteriser starts out_core's transition index at that edge, and the spec bench pulses A at it, so a faster receiver moves both. The edges at commit 8ea5132 are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 22 22

   * - Cell
     - Corner
     - Temp (C)
     - Rise (ps)
     - Fall (ps)
   * - st_conventional
     - typ
     - -40
     - 210.0
     - 95.7
   * - st_conventional
     - typ
     - 27
     - 239.3
     - 115.1
   * - st_conventional
     - typ
     - 125
     - 286.8
     - 151.9
   * - st_conventional
     - slow
     - -40
     - 276.6
     - 109.8
   * - st_conventional
     - slow
     - 27
     - 312.9
     - 132.6
   * - st_conventional
     - slow
     - 125
     - 371.4
     - 176.2
   * - st_steyaert
     - typ
     - -40
     - 88.4
     - 118.3
   * - st_steyaert
     - typ
     - 27
     - 101.0
     - 136.3
   * - st_steyaert
     - typ
     - 125
     - 121.9
     - 170.7
   * - st_steyaert
     - slow
     - -40
     - 114.4
     - 141.2
   * - st_steyaert
     - slow
     - 27
     - 129.8
     - 162.5
   * - st_steyaert
     - slow
     - 125
     - 154.6
     - 203.2
   * - st_alsarawi
     - typ
     - -40
     - 589.6
     - 649.5
   * - st_alsarawi
     - typ
     - 27
     - 659.1
     - 712.9
   * - st_alsarawi
     - typ
     - 125
     - 763.6
     - 736.8
   * - st_alsarawi
     - slow
     - -40
     - 835.8
     - 1232.4
   * - st_alsarawi
     - slow
     - 27
     - 906.6
     - 1295.2
   * - st_alsarawi
     - slow
     - 125
     - 1011.6
     - 1252.4

The fastest is st_steyaert's rising output at the typical corner and -40 C, so out_core's transition index starts at 88.4 ps.

11. Agreement of out_core
=========================

tests/test_out_core_agreement.py runs the spec bench and the characteriser's deck on the schematics at tt, -40 C and a 60 ps edge and compares them with ngspice's own measure in a deck of different timing. The stress of each edge must agree within 4 mV and each delay within 2 %, and each peak must lie just after its own edge. The test also requires the two edges to differ by more than twice that tolerance in stress and in delay, so that a figure taken on the wrong edge cannot pass. The same test shows that the receiver drive kicks tg past a rail on each ramp of the receiver's input. tests/test_stress.py shows with two synthetic drives, one kicked harder on each edge, that a reading taken on the rising edge alone misses the falling peak.
