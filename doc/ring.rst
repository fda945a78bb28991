=======================
lumen-hyst ring segment
=======================

1. Lanes
========

The ring segment proves the cells together, as a chip team places them: a kit pad feeds a receiver, the receiver feeds out_core, and out_core drives a pin into the core. layout/ring_segment.py assembles one lane for each drawn receiver, side by side, each lane the kit's sg13g2_IOPadAnalog, the receiver and out_core. The ring cells fill the rest, as the next table shows from left to right. A ring tap closes each end, a filler stands between every pair of lanes (mirrored between the first two, unflipped between the last two), and a ring cell stands between each pad and its receiver, so that each pad meets a ring cell on both sides. The wiring from padres to A reaches across that cell in the channel above the cells.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Lane
     - Cells
   * - (left end)
     - ring_tap
   * - st_conventional
     - sg13g2_IOPadAnalog, ring_filler_10, st_conventional, out_core
   * - (between lanes)
     - ring_filler_20, mirrored
   * - st_steyaert
     - sg13g2_IOPadAnalog, ring_filler_20 mirrored, st_steyaert, out_core
   * - (between lanes)
     - ring_filler_10
   * - st_alsarawi
     - sg13g2_IOPadAnalog, ring_tap, st_alsarawi, out_core
   * - (right end)
     - ring_tap, mirrored

While vdd is up and iovdd is not, every core pin is high whatever its pad (out_core datasheet, section 1).

The generator places the schematic's instances in their order and mirrors an instance whose name ends in _m. It finds the lanes from the netlist's connections, in the order of the core pins, and refuses a mirrored pad, receiver or output stage. The kit's cells are instances of the cells of the kit's sg13g2_io GDS under their own names, and the library's cells are instances of their built GDS.

2. Wiring and ports
===================

The supplies join by abutment, and iovdd, iovss, vdd and vss are labelled once, over the first pad. The core-side wiring runs in a channel 3 um tall above the cells' top edge, where no rail lies. A Metal2 riser continues each pin upwards, and a Metal3 run at y = 181.5 um joins padres to the receiver's A and the receiver's Y to out_core's A. out_core's Y rises to a core pin at the top of the channel. The segment's ports are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Port
     - Use
   * - pad_CELL
     - the lane's pad, labelled on the pad cell's Metal3 pin at its top edge
   * - core_CELL
     - out_core's Y of the lane, a Metal2 pin with a Metal3 stub at y = 183 um
   * - iovdd, iovss, vdd, vss
     - the rails

3. Schematic and sign-off
=========================

schem/ring_segment.sch is the segment's schematic, drawn from the circuit with the cells as their own symbols and the pad as a primitive symbol. ``lumen-hyst netlist`` appends sg13g2_IOPadAnalog and every subcircuit below it from the kit's SPICE netlist of sg13g2_io, whose rppd resistors are devices. The kit's CDL writes them as ideal R elements, which signoff's lvs refuses. The pad's iovss pin is on vss, as in the kit's own gallery netlist, and the cells join the two grounds through their substrate ties.

signoff/ring_segment.toml signs the segment off as an analog block at the corners of its locked limits (typ, slow and fast) and at -40, 27 and 125 C, and ``.ci/run`` runs it whole after the two library configurations. signoff's drc, lvs and pex judge the whole segment, the pads included, and its lvs matched 280 devices and 10 ports in the sign-off run of ``.ci/run`` at commit e669d56. The kit's KLayout LVS is not used for the segment, because it extracts two of the three rppd of sg13g2_IOPadAnalog and joins pad and padres into one net (``benches/review/run_case12.sh``). ``lumen-hyst build ring_segment`` draws the segment after the cells it places and runs the kit's DRC, and reports its LVS step as not run, with that reason.

4. Junction rows
================

A ring cell has two edges, and either can face a neighbour on either side, so the segment cannot set every kind of junction. ``lumen-hyst junctions`` lists the kinds a ring cell must meet: each edge of each ring cell against each edge of each ring cell, receiver, out_core and sg13g2_IOPadAnalog, 81 kinds in all. ``make junctions`` writes one schematic for each neighbour, schem/ring_junctions_NEIGHBOUR.sch (ring_junctions_pad for the pad), and one of the ring cells among themselves, ring_junctions_ring. Together they hold every kind the segment does not, with the receivers' signal pins left open. The generator places the neighbour between ring cells in turn, taking the cell and flip that meets the most kinds not yet met, and the last row is a run of ring cells that meets the kinds among themselves. The six rows hold 82 cells, three of them pads. They are kept apart because Magic's extraction grows faster than the row: ``signoff extract`` took 410 s for the same junctions as one row at commit 7241caa and 185 s for the six rows at commit e669d56. layout/ring_junctions.py draws every row, and signoff/ring_segment.toml lists each beside the segment, so that signoff's drc and lvs judge every junction. ``lumen-hyst build`` runs the kit's DRC on each row and reports the kit's LVS as not run, because that deck compares cell by cell and finds the band ties that merge across abutting cells in no cell (tried on ring_junctions_ring and ring_junctions_st_conventional at commit 55d73dd). ``lumen-hyst junctions check CDL:CELL ...`` prints the kinds that the given rows leave out, and tests/test_junctions.py runs it on the netlists of the committed schematics, holds each committed row equal to a fresh one and the configuration's list equal to the rows.

The rows leave out two groups of neighbours. The kit's other pad cells (the supply, input and output pads and the corner) differ from sg13g2_IOPadAnalog within 3 um of their edges, so the segment and the rows prove the ring cells beside the analog pad only. The kit's six IO fillers would double the rows, whose checks already take most of the segment's sign-off, and they are left to the routed ring, where place_io_fill sets them beside the ring cells.

5. Reversal bench
=================

benches/ring_segment.sp is the reversal bench, and it runs on the netlist that signoff extracts from the segment, pads included. It places the drive of benches/reversal.inc on each lane's pad and 10 fF on each core pin. A first transient scouts each lane's thresholds with a triangle of 10 us edges. In a second, each pad approaches its rising threshold at 1 mV/us from 80 mV below the scouted value, and ngspice stops as the lane's core pin crosses half of vcore. 100 ns later the pad is taken back by 50 mV over 100 ns and held for 10 us, and the falling edge follows in the same way. The post script, ``python3 -m lumen_hyst.reversal LANE ...``, takes each lane's kick as the largest move of the core pin back towards its previous level during either hold, measured from its level at the reversal, as a fraction of vcore. It also refuses a hold in which the pad strays by more than 1 mV from 50 mV below where it stood. The specification's limit is 0.1.

The kicks in the sign-off run of ``.ci/run`` on a clean clone at commit 8f44da1 are listed in the next table, as the largest of both edges over the nine corner points (build/signoff/ring_segment/spec).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Lane
     - Largest kick (of vcore)
     - Where
   * - st_conventional
     - 1.2e-5
     - typ, 125 C
   * - st_steyaert
     - 1.1e-4
     - fast, 27 C
   * - st_alsarawi
     - 1.2e-4
     - typ, 27 C

Every receiver jumps through half of iovdd, where out_core's first stage switches, so its core pin does not move back. The bench can fail: on the circuit of review case C1, a Dokic N-type trigger feeding a 1.2 V stage (tests/cases/reversal_c1.sp, which the library does not contain), the same post script reads a kick of 0.97 of vcore on the falling pad edge, and 1.1e-4 with an inverter on iovdd between the trigger and the 1.2 V stage (``pytest -s tests/test_reversal_c1.py`` at commit 8f44da1, tt and 27 C).

6. Adding a receiver
====================

A new receiver adds its lane to schem/ring_segment.sch, its pad and core nets, its lane_drive instance and its name in the lanes list of benches/ring_segment.sp, and its name in the post command of signoff/ring_segment.toml. tests/test_ring_segment.py and tests/test_kit_subckt.py hold each of these lists to the receivers of signoff/receivers.toml.
