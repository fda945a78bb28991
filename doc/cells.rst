================
lumen-hyst cells
================

1. Pad-ring template
====================

The receivers, out_core and the ring cells stand in the pad ring beside the kit's sg13g2_io cells, and all of them are drawn on one template. The cells drawn so far, with their topology, sense and width, are listed in README.md.

Every cell is 180 um tall on sg13g2_ioSite. The receivers and out_core share one width, so that any receiver can replace another in the ring, and the ring cells take 10 or 20 um (layout/template.py). The supply rails of sg13g2_Filler200 cross the whole cell on Metal3 to TopMetal2, and the kit's guard bands are continued at both sides and tied to their rails. A and Y are Metal2 pins that run to the top edge with a Metal3 stub, as p2c and padres of the kit's pad cells do.

The kit's pad cells tap the one p-substrate from both iovss and vss, so the two grounds are a single net wherever both bands are drawn. The schematics join them as the kit's own netlists do, through ptap1 devices to the substrate net sub!.

2. Ring cells
=============

The ring cells keep the rails, guard bands and wells of the ring continuous where no receiver stands, and they have no logic. Each carries the template's rails and stubs like the receivers. Between the stubs, ring_filler_10 and ring_filler_20 hold four thick-oxide NMOS capacitors under the iovdd rails, gate on iovdd and channel on iovss, and four thick-oxide PMOS capacitors in the n-well band under the iovss rails, gate on iovss and channel and well on iovdd. Each gate bar rises straight to the rail above it, and the source and drain bars run out to the band ties in both stubs. The device sizes are those of the schematics, as in the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 30 30 20

   * - Cell
     - NMOS capacitors
     - PMOS capacitors
     - Gate area
   * - ring_filler_10
     - 4 of w = 10 um, l = 2.5 um
     - 4 of w = 10 um, l = 2.5 um
     - 200 um²
   * - ring_filler_20
     - 4 of w = 30 um (3 fingers), l = 3.6 um
     - 4 of w = 30 um (3 fingers), l = 3.6 um
     - 864 um²

ring_tap holds four interior ties, each with a contact array, a Metal2 plate over Via1 and Via2 arrays, and the Metal3 rail of its net. The iovss tie is a ptap1 of 3.6 by 75.17 um across the p band, the iovdd tie an ntap1 of 3.6 by 53.7 um in the n-well band, the vss tie a ptap1 of 3.6 by 6.5 um and the vdd tie an ntap1 of 3.6 by 13 um in its own well. The iovdd tie lies under the iovss rails, so its plate runs up to the iovdd rail at y = 66 um.

All three cells draw an n-well across the interior to the band wells of the stubs, which ties the lower piece of the iovdd band to the well. The kit leaves that piece floating, so the ring cells join its Metal1 to the upper piece in both stubs, and their schematics list the band ties that the kit's LVS then extracts. A 10 um cell has no room for the vdd jumper where a 20 um cell has it, so the jumper moves right by 0.5 um, clear of the vss jumper. The LEF of a cell with no signal pin is CLASS PAD SPACER, as the kit's fillers are, and its Verilog model is a module of four inout rails. The ring cells have no Liberty cell, as the kit's Liberty has none for its fillers.

3. Adding a receiver
====================

A new receiver is listed once, in the cell list of signoff/receivers.toml, which the Makefile, the build, the characteriser and the edge runs all read. It adds the files in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - schem/CELL.sch
     - the schematic, whose K block states the cell's function (``function="!A"`` when inverting, ``function="A"`` when not)
   * - layout/CELL.py
     - the layout generator on layout/template.py and layout/draw.py
   * - benches/CELL.sp
     - the spec bench, which includes benches/receiver.inc
   * - signoff/receivers.toml
     - the name in the [library] cell list, a [[cell]] entry with its ports, a [[bench]] entry and its hysteresis floor
   * - schem/ring_segment.sch, benches/ring_segment.sp, signoff/ring_segment.toml
     - its lane of the ring segment (doc/ring.rst, section 6)
   * - schem/ring_junctions_CELL.sch, signoff/ring_segment.toml
     - its junction row, written by ``make junctions``, and the row's name in the segment's cell list, so that each ring cell meets the new cell in both flips
